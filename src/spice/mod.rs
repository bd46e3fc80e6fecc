pub mod cache;
pub mod deck;
pub mod rewrite;
pub mod session;
