//! ovarray library: one module per view. The binary (main.rs) is a thin CLI over it.
pub mod array;
pub mod cleanup;
pub mod gds;
pub mod lef;
pub mod netlist;
pub mod pcell;
pub mod place;
pub mod size;
pub mod tech;
pub mod thermal;
pub mod tline;
