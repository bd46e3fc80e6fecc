pub mod header;
pub mod interpolate;
pub mod parse;
pub mod tables;
pub mod writer;
