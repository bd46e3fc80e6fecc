pub mod compare;
pub mod convergence;
pub mod corner;
pub mod fresh;
pub mod full_bracket;
pub mod nonlinearity;
pub mod signs;
pub mod unseen;
