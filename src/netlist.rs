//! Netlist views of an array: `<cell>.sp` for ngspice (X-calls of the kit subcircuits) and
//! `<cell>.cdl` for the kit's KLayout LVS (Q/R elements, emitter count as `Nx=`, not `m=`:
//! a multi-emitter device extracts as one device with Nx). Pin order in both:
//! `C B E SUB`. Unit i (placement index i) has the internal base node `b<i>`.

use crate::place::UnitPlace;
use crate::tech::Tech;

pub const PINS: [&str; 4] = ["C", "B", "E", "SUB"];

/// What both netlists need.
pub struct Netlist<'a> {
    pub cell: &'a str,
    pub nx: u32,
    pub rows: u32,
    pub cols: u32,
    pub units: &'a [UnitPlace],
    pub rppd_w_nm: i64,
    pub rppd_l_nm: i64,
    pub r_drawn_ohm: f64,
}

/// nm -> metres in plain e-notation ("2.5e-6"), exact for grid values.
pub fn metres(nm: i64) -> String {
    let um = nm as f64 / 1000.0;
    let s = format!("{um}");
    format!("{s}e-6")
}

fn header(n: &Netlist, kind: &str) -> String {
    format!(
        "* {cell}: {kind} of a {r}x{c} array of npn13G2 Nx={nx} with base ballast rppd\n\
         * w={w} l={l} (drawn {rd:.1} ohm nominal); unit i = row-major placement index i\n\
         * ({cell}.place.csv); its internal base node is b<i>. Written by ovarray array.\n",
        cell = n.cell,
        r = n.rows,
        c = n.cols,
        nx = n.nx,
        w = metres(n.rppd_w_nm),
        l = metres(n.rppd_l_nm),
        rd = n.r_drawn_ohm
    )
}

/// Simulation netlist: kit subcircuits by X-call.
pub fn spice(tech: &Tech, n: &Netlist) -> String {
    let mut s = header(n, "ngspice subcircuit");
    s += &format!(".subckt {} {}\n", n.cell, PINS.join(" "));
    for u in n.units {
        let i = u.index;
        s += &format!("XQ{i} C b{i} E SUB {} Nx={}\n", tech.models.npn, u.nx);
        s += &format!(
            "XR{i} B b{i} SUB {} w={} l={} m=1 b=0\n",
            tech.models.rppd,
            metres(n.rppd_w_nm),
            metres(n.rppd_l_nm)
        );
    }
    s += &format!(".ends {}\n", n.cell);
    s
}

/// LVS netlist in the form the kit's LVS reader maps (Q with le/we/Nx, 3-terminal R).
pub fn cdl(tech: &Tech, n: &Netlist) -> String {
    let mut s = header(n, "LVS netlist (CDL)");
    s += &format!(".SUBCKT {} {}\n", n.cell, PINS.join(" "));
    let le = (tech.npn.le_um * 1000.0).round() as i64;
    let we = (tech.npn.we_um * 1000.0).round() as i64;
    for u in n.units {
        let i = u.index;
        s += &format!(
            "Q{i} C b{i} E SUB {} le={} we={} Nx={} m=1\n",
            tech.models.npn,
            metres(le),
            metres(we),
            u.nx
        );
        s += &format!(
            "R{i} B b{i} SUB {} w={} l={} b=0 m=1\n",
            tech.models.rppd,
            metres(n.rppd_w_nm),
            metres(n.rppd_l_nm)
        );
    }
    s += &format!(".ENDS {}\n", n.cell);
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn metres_format() {
        assert_eq!(metres(2500), "2.5e-6");
        assert_eq!(metres(1000), "1e-6");
        assert_eq!(metres(70), "0.07e-6");
    }
}
