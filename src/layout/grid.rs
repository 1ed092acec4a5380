//! The routing grid

use crate::geom::Rect;
use crate::layout::template::{HEIGHT, MIDDLE, PITCH_X, PITCH_Y, RAIL_HALF};
use crate::tech::{Nm, LI_SPACE};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Level {
    Li1,
    Met1,
}

/// Grid nodes at x = PITCH_X i, y = PITCH_Y j, kept clear of the cell edges
#[derive(Clone, Debug)]
pub struct Grid {
    pub columns: usize,
    pub rows: usize,
}

impl Grid {
    pub fn new(width: Nm) -> Grid {
        Grid {
            columns: (width / PITCH_X) as usize,
            rows: (HEIGHT / PITCH_Y) as usize + 1,
        }
    }

    pub fn x(&self, column: usize) -> Nm {
        column as Nm * PITCH_X
    }

    pub fn y(&self, row: usize) -> Nm {
        row as Nm * PITCH_Y
    }

    /// Columns 1 .. columns-1: a wire on column 0 would sit on the cell edge
    pub fn usable_column(&self, column: usize) -> bool {
        column >= 1 && column + 1 < self.columns
    }

    /// li1 may cross the middle rail only in the channels on odd columns,
    /// and not on the outermost ones: a kit neighbour's VPWR li1 runs to the
    /// shared edge there
    pub fn li1_allowed(&self, column: usize, row: usize) -> bool {
        let y = self.y(row);
        let near_rail = (y - MIDDLE).abs() <= RAIL_HALF + LI_SPACE;
        let channel = column % 2 == 1 && column >= 3 && column + 3 <= self.columns;
        self.usable_column(column) && (!near_rail || channel)
    }

    pub fn index(&self, level: Level, column: usize, row: usize) -> usize {
        let plane = match level {
            Level::Li1 => 0,
            Level::Met1 => 1,
        };
        (plane * self.rows + row) * self.columns + column
    }

    pub fn size(&self) -> usize {
        2 * self.rows * self.columns
    }

    /// Centre point of a node
    pub fn point(&self, column: usize, row: usize) -> (Nm, Nm) {
        (self.x(column), self.y(row))
    }

    /// Nodes whose centre lies inside a rectangle
    pub fn nodes_in(&self, rect: &Rect) -> Vec<(usize, usize)> {
        let mut nodes = Vec::new();
        for column in 0..self.columns {
            let x = self.x(column);
            if x < rect.x0 || x > rect.x1 {
                continue;
            }
            for row in 0..self.rows {
                let y = self.y(row);
                if y >= rect.y0 && y <= rect.y1 {
                    nodes.push((column, row));
                }
            }
        }
        nodes
    }
}
