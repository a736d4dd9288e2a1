//! The op-amp's nfet mirrors against the devices they stand for

use dipper_tiles::cell::Cell;
use dipper_tiles::block::opamp::{opamp_sink, opamp_tail};
use dipper_tiles::primitive::{mirror, MirrorParams};
use dipper_tiles::write::spice;

/// One instance line of a netlist: drain, gate, source, bulk, model and w, l, nf.
#[derive(Debug)]
struct Line {
    nets: Vec<String>,
    model: String,
    w: f64,
    l: f64,
    nf: u32,
}

fn instances(netlist: &str) -> Vec<Line> {
    netlist
        .lines()
        .filter(|line| line.starts_with('x'))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 9, "{line}");
            let value = |key: &str| words[6..].iter().find_map(|word| word.strip_prefix(key)).unwrap_or_else(|| panic!("no {key} in {line}"));
            Line {
                nets: words[1..5].iter().map(|net| net.to_string()).collect(),
                model: words[5].to_string(),
                w: value("w=").parse().unwrap(),
                l: value("l=").parse().unwrap(),
                nf: value("nf=").parse().unwrap(),
            }
        })
        .collect()
}

/// The requested devices of a cell: drain net, W and L in um, and units of two 2.5 um fingers.
fn check(params: &MirrorParams, requested: &[(&str, f64, f64, u32)]) {
    let cell = mirror(params).unwrap();
    let lines = instances(&spice::netlist(&cell));
    for line in &lines {
        assert_eq!(line.model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(line.nets[2..], ["vss", "vss"]);
        assert_eq!(line.w / line.nf as f64, 2.5, "every finger is a unit finger: {line:?}");
    }

    for &(drain, w, l, units) in requested {
        let own: Vec<&Line> = lines.iter().filter(|line| line.nets[0] == drain).collect();
        assert_eq!(own.len(), 1, "{} {drain}", params.name);
        assert_eq!((own[0].w, own[0].l), (w, l), "{} {drain}", params.name);
        assert_eq!(own[0].nf, 2 * units, "{} {drain}", params.name);
        assert_eq!(own[0].nets[1], "gate");
    }

    let dummies = lines.iter().filter(|line| line.nets.iter().all(|net| net == "vss")).count();
    assert_eq!(dummies, 2, "{}: a dummy at each end", params.name);
    assert_eq!(lines.len(), requested.len() + dummies, "{} holds a device of no role", params.name);

    let mut ports: Vec<&str> = requested.iter().map(|(drain, ..)| *drain).collect();
    ports.insert(0, "vss");
    ports.sort_unstable();
    let mut built: Vec<&str> = cell.ports().iter().map(String::as_str).collect();
    built.sort_unstable();
    assert_eq!(built, ports);
}

/// The recorded centre of the device whose drain is on the net.
fn centre(cell: &Cell, drain: &str) -> (i64, i64) {
    let device = cell.devices().iter().find(|device| device.nets[0] == drain).unwrap();
    (device.centre.x, device.centre.y)
}

#[test]
fn sink_holds_m6_and_m7() {
    check(&opamp_sink(), &[("gate", 5.0, 4.0, 1), ("out", 10.0, 4.0, 2)]);
}

#[test]
fn tail_holds_the_bias_diode_and_the_tail_source() {
    check(&opamp_tail(), &[("gate", 5.0, 4.0, 1), ("tail", 5.0, 4.0, 1)]);
}

#[test]
fn outputs_share_the_diode_centroid() {
    for (params, output) in [(opamp_sink(), "out"), (opamp_tail(), "tail")] {
        let cell = mirror(&params).unwrap();
        assert_eq!(centre(&cell, output), centre(&cell, "gate"), "{}", params.name);
    }
}
