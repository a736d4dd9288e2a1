use dipper_tiles::cell::{Cell, Library};
use dipper_tiles::geometry::Rect;
use dipper_tiles::route::{place_row, Part, RouteError};
use dipper_tiles::tech::{MET1, MET2, MET3, VIA1, VIA2};

/// A 10 x 10 um block of met1 with a pin on each named side: top, bottom, left, right or inside.
fn block(name: &str, pins: &[(&str, &str)]) -> Cell {
    let ports: Vec<&str> = pins.iter().map(|(port, _)| *port).collect();
    let mut cell = Cell::new(name, &ports);
    cell.draw(MET1, Rect::new(0, 0, 10_000, 10_000));
    for (port, side) in pins {
        let rect = match *side {
            "top" => Rect::new(4_000, 9_000, 5_000, 10_000),
            "bottom" => Rect::new(4_000, 0, 5_000, 1_000),
            "left" => Rect::new(0, 4_000, 1_000, 5_000),
            "right" => Rect::new(9_000, 7_000, 10_000, 8_000),
            _ => Rect::new(4_000, 4_000, 5_000, 5_000),
        };
        cell.pin(port, MET2, rect);
    }
    cell
}

fn library(cells: Vec<Cell>) -> Library {
    let mut library = Library::new();
    for cell in cells {
        library.add(cell).unwrap();
    }
    library
}

#[test]
fn nets_get_tracks_and_a_net_in_both_channels_a_column() {
    let library = library(vec![block("source", &[("out", "right"), ("bias", "bottom")]), block("sink", &[("in", "top"), ("bias", "bottom"), ("back", "left")])]);
    let mut cell = Cell::new("row", &[]);
    let parts = [
        Part { cell: "source", name: "a", connections: vec![("out", "signal"), ("bias", "bias")] },
        Part { cell: "sink", name: "b", connections: vec![("in", "signal"), ("bias", "bias"), ("back", "bias")] },
    ];
    let routed = place_row(&mut cell, &library, &parts).unwrap();
    let (signal, bias) = (routed.tracks["signal"], routed.tracks["bias"]);

    // bias reaches both channels, so it takes the track nearest the row and a column right of it
    assert!(bias.y0 > 10_000 && signal.y0 > bias.y1, "{bias:?} {signal:?}");
    let columns: Vec<&Rect> = cell.shapes().iter().filter(|shape| shape.layer == MET3 && shape.rect.height() > 10_000).map(|shape| &shape.rect).collect();
    assert_eq!(columns.len(), 1);
    assert_eq!(columns[0].x1, bias.x1);
    assert!(columns[0].x0 > signal.x1);

    // one via2 a riser end: out, in, two bias pins below, back
    assert_eq!(cell.shapes().iter().filter(|shape| shape.layer == VIA2).count(), 5);
    assert_eq!(cell.shapes().iter().filter(|shape| shape.layer == VIA1).count(), 0);
}

#[test]
fn a_pin_off_the_edge_or_missing_is_refused() {
    let library = library(vec![block("inner", &[("in", "inside")]), block("plain", &[("in", "top")])]);
    let mut cell = Cell::new("row", &[]);
    let parts = [Part { cell: "inner", name: "a", connections: vec![("in", "n")] }];
    assert_eq!(place_row(&mut cell, &library, &parts).err(), Some(RouteError::PinInside { instance: "a".into(), port: "in".into() }));

    let mut without = Cell::new("without_pin", &["in"]);
    without.draw(MET1, Rect::new(0, 0, 1_000, 1_000));
    let library = self::library(vec![without]);
    let mut cell = Cell::new("row", &[]);
    let parts = [Part { cell: "without_pin", name: "a", connections: vec![("in", "n")] }];
    assert_eq!(place_row(&mut cell, &library, &parts).err(), Some(RouteError::NoPin { instance: "a".into(), port: "in".into() }));

    let mut cell = Cell::new("row", &[]);
    let parts = [Part { cell: "nokit_block", name: "a", connections: vec![] }];
    assert!(matches!(place_row(&mut cell, &library, &parts), Err(RouteError::Instance(_))));
}
