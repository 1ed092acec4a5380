//! The full-adder study

pub mod markdown;
pub mod results;
pub mod signoff;
pub mod views;
