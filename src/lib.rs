//! ovarray library: one module per view. The binary (main.rs) is a thin CLI over it.
pub mod tech;
