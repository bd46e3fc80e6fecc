pub mod cache;
pub mod rewrite;
pub mod session;
