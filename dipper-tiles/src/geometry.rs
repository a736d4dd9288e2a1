//! Integer-nanometre geometry.

use std::ops::{Add, Sub};

use crate::tech::rules::GRID;

/// A coordinate rounded down to the manufacturing grid.
pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

impl Add for Point {
    type Output = Point;
    fn add(self, other: Point) -> Point {
        Point::new(self.x + other.x, self.y + other.y)
    }
}

impl Sub for Point {
    type Output = Point;
    fn sub(self, other: Point) -> Point {
        Point::new(self.x - other.x, self.y - other.y)
    }
}

/// An axis-aligned rectangle, lower-left corner first.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(centre: Point, width: i64, height: i64) -> Self {
        Rect::new(
            centre.x - width / 2,
            centre.y - height / 2,
            centre.x - width / 2 + width,
            centre.y - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Centre, rounded down to the manufacturing grid.
    pub fn centre(&self) -> Point {
        Point::new(snap((self.x0 + self.x1).div_euclid(2)), snap((self.y0 + self.y1).div_euclid(2)))
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn translate(&self, by: Point) -> Rect {
        Rect::new(self.x0 + by.x, self.y0 + by.y, self.x1 + by.x, self.y1 + by.y)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.y0 >= self.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// The bounding box of both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// Four rectangles that form a closed ring of the given width inside this outline.
    /// The sides overlap at the corners, so the ring has no seam.
    pub fn ring(&self, width: i64) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, self.y0 + width),
            Rect::new(self.x0, self.y1 - width, self.x1, self.y1),
            Rect::new(self.x0, self.y0, self.x0 + width, self.y1),
            Rect::new(self.x1 - width, self.y0, self.x1, self.y1),
        ]
    }
}

/// The bounding box of a list of rectangles, or None for an empty list.
pub fn bounds(rects: &[Rect]) -> Option<Rect> {
    let (first, rest) = rects.split_first()?;
    Some(rest.iter().fold(*first, |acc, rect| acc.union(rect)))
}

/// Squares along a ring of the given width inside an outline. The upright sides stop short of the
/// corners, so no two squares meet there closer than along a side.
pub fn square_ring(outline: &Rect, width: i64, size: i64, pitch: i64, margin: i64) -> Vec<Rect> {
    let [bottom, top, left, right] = outline.ring(width);
    let shorten = |side: Rect| Rect::new(side.x0, side.y0 + width, side.x1, side.y1 - width);
    [bottom, top, shorten(left), shorten(right)]
        .iter()
        .flat_map(|side| square_array(side, size, pitch, margin))
        .collect()
}

/// Squares of one size on a pitch, centred in an area, as many as fit with the given margin.
pub fn square_array(area: &Rect, size: i64, pitch: i64, margin: i64) -> Vec<Rect> {
    let fit = |length: i64| -> i64 {
        let room = length - 2 * margin - size;
        if room < 0 {
            0
        } else {
            room / pitch + 1
        }
    };
    let (columns, rows) = (fit(area.width()), fit(area.height()));
    let span_x = (columns - 1).max(0) * pitch + size;
    let span_y = (rows - 1).max(0) * pitch + size;
    // The offsets are snapped, so squares in an area on the grid stay on it.
    let start = Point::new(area.x0 + snap((area.width() - span_x) / 2), area.y0 + snap((area.height() - span_y) / 2));
    let mut squares = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let x = start.x + column * pitch;
            let y = start.y + row * pitch;
            squares.push(Rect::new(x, y, x + size, y + size));
        }
    }
    squares
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_is_closed_and_inside() {
        let outline = Rect::new(0, 0, 1000, 600);
        let sides = outline.ring(100);
        for side in &sides {
            assert!(outline.contains(side));
        }
        let total: i64 = sides.iter().map(Rect::area).sum();
        assert_eq!(total, 2 * 1000 * 100 + 2 * 600 * 100);
    }

    #[test]
    fn contacts_stay_centred_with_margin() {
        let area = Rect::new(0, 0, 3400, 3400);
        let squares = square_array(&area, 170, 500, 300);
        assert_eq!(squares.len(), 36);
        let bounds = squares.iter().skip(1).fold(squares[0], |acc, s| acc.union(s));
        assert_eq!(bounds.x0, area.x1 - bounds.x1);
        assert!(bounds.x0 >= 300);
    }

    #[test]
    fn ring_squares_keep_their_spacing() {
        for (size, pitch, margin, least) in [(170, 500, 120, 170), (170, 500, 60, 190)] {
            let squares = square_ring(&Rect::new(0, 0, 6700, 6700), 500, size, pitch, margin);
            assert!(!squares.is_empty());
            for (index, a) in squares.iter().enumerate() {
                for b in &squares[index + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
                    assert!(dx * dx + dy * dy >= least * least, "{a:?} and {b:?} are too close");
                }
            }
        }
    }

    #[test]
    fn squares_and_centres_stay_on_the_grid() {
        let area = Rect::new(0, 0, 355, 1005);
        for square in square_array(&area, 170, 500, 0) {
            assert_eq!((square.x0 % GRID, square.y0 % GRID), (0, 0), "{square:?}");
            assert!(area.contains(&square));
        }
        assert_eq!(Rect::new(0, 0, 455, 1385).centre(), Point::new(225, 690));
        assert_eq!(snap(-3), -5);
    }

    #[test]
    fn bounds_of_nothing_is_none() {
        assert_eq!(bounds(&[]), None);
        let boxes = [Rect::new(0, 0, 10, 10), Rect::new(-5, 3, 2, 20)];
        assert_eq!(bounds(&boxes), Some(Rect::new(-5, 0, 10, 20)));
    }

    #[test]
    fn no_contact_fits_a_narrow_strip() {
        assert!(square_array(&Rect::new(0, 0, 200, 2000), 170, 500, 120).is_empty());
    }
}
