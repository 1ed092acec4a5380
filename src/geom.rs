//! Rectangles on the manufacturing grid

use crate::tech::{Layer, Nm, Purpose};

/// Axis-aligned rectangle in nanometres, x0 < x1 and y0 < y1
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A box of the given size centred on a point
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// Gaps along x and y; zero where the projections overlap or touch
    pub fn gaps(&self, other: &Rect) -> (Nm, Nm) {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        (dx, dy)
    }

    /// True when the two boxes overlap or share an edge
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
            && !(self.gaps(other) == (0, 0)
                && ((self.x1 == other.x0 || other.x1 == self.x0)
                    && (self.y1 == other.y0 || other.y1 == self.y0)))
    }

    /// True when the boxes share area
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True when the boxes are apart but closer than `space` in the square
    /// (Manhattan corner) sense that Magic's spacing rules use
    pub fn too_close(&self, other: &Rect, space: Nm) -> bool {
        let (dx, dy) = self.gaps(other);
        if dx == 0 && dy == 0 {
            return false;
        }
        dx < space && dy < space
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn mirror_y(&self, axis2: Nm) -> Rect {
        Rect::new(self.x0, axis2 - self.y1, self.x1, axis2 - self.y0)
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
}

/// One drawn shape, with the net it belongs to where that is known
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
    pub net: Option<String>,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
        Shape {
            layer,
            purpose: Purpose::Drawing,
            rect,
            net: net.map(str::to_string),
        }
    }
}

/// A text label at a point, on the label purpose of a layer
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub x: Nm,
    pub y: Nm,
    /// GDS layer and datatype of the text
    pub gds: (i16, i16),
}
