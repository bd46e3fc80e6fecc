pub mod compare;
pub mod header;
pub mod parse;
pub mod writer;
