//! Cell layout: the shape list that every writer takes

pub mod cell;
pub mod device;
pub mod grid;
pub mod router;
pub mod template;

use crate::geom::{Label, Rect, Shape};
use crate::tech::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// One rectangle of a pin, with its LEF layer name and its GDS pin layer
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinShape {
    pub lef_layer: &'static str,
    pub gds: (i16, i16),
    pub rect: Rect,
}

/// A port of the cell, in port order
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub shapes: Vec<PinShape>,
}

/// A finished cell: drawn shapes, labels, pins and the metal that the LEF hides
#[derive(Clone, Debug)]
pub struct CellLayout {
    pub name: String,
    pub site: String,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    /// li1 and met1 not covered by a pin, as LEF layer name and rectangle
    pub obstructions: Vec<(&'static str, Rect)>,
}
