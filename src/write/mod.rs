//! Writers of the GDS, Magic and LEF views

pub mod gds;
pub mod lef;
pub mod mag;
#[cfg(test)]
pub mod fixture;
