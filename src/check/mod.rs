pub mod compare;
pub mod corner;
pub mod fresh;
pub mod nonlinearity;
pub mod signs;
pub mod unseen;
