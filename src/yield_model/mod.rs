pub mod bounds;
pub mod figures;
pub mod input;
pub mod monte_carlo;
pub mod quadrature;
pub mod run;
pub mod special;
pub mod timing;
