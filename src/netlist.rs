//! Netlist views of an array: `<cell>.sp` for ngspice (X-calls of the kit subcircuits) and
//! `<cell>.cdl` for the kit's KLayout LVS (Q/R elements, emitter count as `Nx=`, not `m=`:
//! a multi-emitter device extracts as one device with Nx). Pin order in both:
//! `C B E SUB`. Unit i (placement index i) has the internal base node `b<i>`.
//!
//! RC ballast (`rc`): pins `C B E SUB BB`; per unit a cap_cmim from the RF pin B to `b<i>`
//! (top plate = PLUS = B) and the DC ballast rppd from the bias pin BB to `b<i>`, drawn as
//! `segments` equal rppd in series (folded), each stated as its own device: the kit LVS does
//! not combine devices unless asked, so every drawn segment is matched with its own w/l.
//! Segment k of unit i runs from `b<i>_<k>` (k = 0: `b<i>`) to `b<i>_<k+1>` (last: BB).
//!
//! Emitter degeneration (`degen`, either ballast): the HBT's emitter is the unit's own node
//! `e<i>`; an rppd `RE<i>` from `e<i>` to pin E and, with a cap, cap_cmim from `e<i>` (PLUS,
//! top plate) to E (MINUS, bottom plate). SPICE states the cap as one `XCE<i>` with
//! `m=<plates>`; the CDL lists every drawn plate as its own device (`CE<i>`, or `CE<i>_<k>`
//! for several), since the LVS run does not combine devices. With a sense tap (`sense`) an
//! rppd `RS<i>` from `e<i>` to the last pin ES. Without `degen` both views are exactly those
//! of the plain/RC arrays.

use crate::place::UnitPlace;
use crate::tech::Tech;

pub const PINS: [&str; 4] = ["C", "B", "E", "SUB"];
pub const PINS_RC: [&str; 5] = ["C", "B", "E", "SUB", "BB"];
/// The sense pin, last, with an emitter sense tap.
pub const PIN_SENSE: &str = "ES";

/// RC ballast: the per-unit RF cap and the number of series rppd segments.
#[derive(Debug, Clone, Copy)]
pub struct Rc {
    pub cap_w_nm: i64,
    pub cap_l_nm: i64,
    pub cap_ff: f64,
    pub segments: u32,
}

/// Emitter degeneration per unit: Re (rppd w/l, nominal ohm, MATRPPD sigma) and the
/// optional Ce (MIM w/l per plate, plates, total nominal fF).
#[derive(Debug, Clone, Copy)]
pub struct Degen {
    pub re_w_nm: i64,
    pub re_l_nm: i64,
    pub re_ohm: f64,
    pub re_sigma: f64,
    pub ce: Option<DegenCap>,
    /// Sense tap Rs per unit (e<i> to pin ES).
    pub sense: Option<crate::array::Ballast>,
}

#[derive(Debug, Clone, Copy)]
pub struct DegenCap {
    pub w_nm: i64,
    pub l_nm: i64,
    pub plates: u32,
    pub c_ff: f64,
}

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
    pub rc: Option<Rc>,
    pub degen: Option<Degen>,
}

/// nm -> metres in plain e-notation ("2.5e-6"), exact for grid values.
pub fn metres(nm: i64) -> String {
    let um = nm as f64 / 1000.0;
    let s = format!("{um}");
    format!("{s}e-6")
}

fn header(n: &Netlist, kind: &str) -> String {
    let h = header_ballast(n, kind);
    let Some(d) = n.degen else { return h };
    let mut s = h.replace("its internal base node is b<i>.", "its internal base node is b<i>, its emitter node e<i>.");
    s += &format!(
        "* Emitter degeneration per unit: Re = rppd w={} l={} from e<i> to E (drawn {:.2} ohm nominal,\n\
         * body mismatch MATRPPD sigma(dR/R) = {:.2} % of the drawn w x l)",
        metres(d.re_w_nm),
        metres(d.re_l_nm),
        d.re_ohm,
        100.0 * d.re_sigma
    );
    match d.ce {
        Some(c) => {
            s += &format!(
                ",\n* Ce = {} cap_cmim plate(s) w={} l={} in parallel from e<i> (PLUS, top plate) to E\n\
                 * ({:.1} fF nominal per unit).\n",
                c.plates,
                metres(c.w_nm),
                metres(c.l_nm),
                c.c_ff
            );
        }
        None => s += ".\n",
    }
    if let Some(rs) = d.sense {
        s += &format!(
            "* Emitter sense tap per unit: Rs = rppd w={} l={} from e<i> to ES (drawn {:.1} ohm nominal):\n\
             * pin ES is the average of the units' emitter voltages.\n",
            metres(rs.w_nm),
            metres(rs.l_nm),
            rs.r_ohm
        );
    }
    s
}

fn header_ballast(n: &Netlist, kind: &str) -> String {
    if let Some(rc) = n.rc {
        return format!(
            "* {cell}: {kind} of a {r}x{c} array of npn13G2 Nx={nx} with RC base ballast: per unit\n\
             * a DC ballast of {k} rppd w={w} l={l} in series from BB (drawn {rd:.1} ohm nominal)\n\
             * and an RF cap_cmim w={cw} l={cl} ({cf:.1} fF nominal) from B; unit i = row-major\n\
             * placement index i ({cell}.place.csv); its internal base node is b<i>. Written by ovarray array.\n",
            cell = n.cell,
            r = n.rows,
            c = n.cols,
            nx = n.nx,
            k = rc.segments,
            w = metres(n.rppd_w_nm),
            l = metres(n.rppd_l_nm),
            rd = n.r_drawn_ohm,
            cw = metres(rc.cap_w_nm),
            cl = metres(rc.cap_l_nm),
            cf = rc.cap_ff
        );
    }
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
    if let Some(rc) = n.rc {
        s += &format!(".subckt {} {}\n", n.cell, pins(n).join(" "));
        for u in n.units {
            let i = u.index;
            s += &format!("XQ{i} C b{i} {} SUB {} Nx={}\n", emitter(n, i), tech.models.npn, u.nx);
            s += &format!(
                "XC{i} B b{i} {} w={} l={} m=1\n",
                tech.models.cmim,
                metres(rc.cap_w_nm),
                metres(rc.cap_l_nm)
            );
            for (name, a, b) in segments(i, rc.segments) {
                s += &format!(
                    "X{name} {a} {b} SUB {} w={} l={} m=1 b=0\n",
                    tech.models.rppd,
                    metres(n.rppd_w_nm),
                    metres(n.rppd_l_nm)
                );
            }
            s += &degen_spice(tech, n, i);
        }
        s += &format!(".ends {}\n", n.cell);
        return s;
    }
    s += &format!(".subckt {} {}\n", n.cell, pins(n).join(" "));
    for u in n.units {
        let i = u.index;
        s += &format!("XQ{i} C b{i} {} SUB {} Nx={}\n", emitter(n, i), tech.models.npn, u.nx);
        s += &format!(
            "XR{i} B b{i} SUB {} w={} l={} m=1 b=0\n",
            tech.models.rppd,
            metres(n.rppd_w_nm),
            metres(n.rppd_l_nm)
        );
        s += &degen_spice(tech, n, i);
    }
    s += &format!(".ends {}\n", n.cell);
    s
}

/// LVS netlist in the form the kit's LVS reader maps (Q with le/we/Nx, 3-terminal R).
pub fn cdl(tech: &Tech, n: &Netlist) -> String {
    let mut s = header(n, "LVS netlist (CDL)");
    s += &format!(".SUBCKT {} {}\n", n.cell, pins(n).join(" "));
    let le = (tech.npn.le_um * 1000.0).round() as i64;
    let we = (tech.npn.we_um * 1000.0).round() as i64;
    if let Some(rc) = n.rc {
        for u in n.units {
            let i = u.index;
            s += &format!(
                "Q{i} C b{i} {} SUB {} le={} we={} Nx={} m=1\n",
                emitter(n, i),
                tech.models.npn,
                metres(le),
                metres(we),
                u.nx
            );
            s += &format!(
                "C{i} B b{i} {} w={} l={} m=1\n",
                tech.models.cmim,
                metres(rc.cap_w_nm),
                metres(rc.cap_l_nm)
            );
            for (name, a, b) in segments(i, rc.segments) {
                s += &format!(
                    "{name} {a} {b} SUB {} w={} l={} b=0 m=1\n",
                    tech.models.rppd,
                    metres(n.rppd_w_nm),
                    metres(n.rppd_l_nm)
                );
            }
            s += &degen_cdl(tech, n, i);
        }
        s += &format!(".ENDS {}\n", n.cell);
        return s;
    }
    for u in n.units {
        let i = u.index;
        s += &format!(
            "Q{i} C b{i} {} SUB {} le={} we={} Nx={} m=1\n",
            emitter(n, i),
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
        s += &degen_cdl(tech, n, i);
    }
    s += &format!(".ENDS {}\n", n.cell);
    s
}

/// Pin order of both views: C B E SUB, then BB with the RC ballast, then ES with a sense tap.
pub fn pins(n: &Netlist) -> Vec<&'static str> {
    let mut p: Vec<&'static str> = if n.rc.is_some() { PINS_RC.to_vec() } else { PINS.to_vec() };
    if n.degen.is_some_and(|d| d.sense.is_some()) {
        p.push(PIN_SENSE);
    }
    p
}

/// The HBT emitter node of unit i: E, or its own `e<i>` with degeneration.
fn emitter(n: &Netlist, i: usize) -> String {
    if n.degen.is_some() { format!("e{i}") } else { "E".to_string() }
}

/// SPICE lines of unit i's Re and Ce (none without degeneration).
fn degen_spice(tech: &Tech, n: &Netlist, i: usize) -> String {
    let Some(d) = n.degen else { return String::new() };
    let mut s = format!(
        "XRE{i} e{i} E SUB {} w={} l={} m=1 b=0\n",
        tech.models.rppd,
        metres(d.re_w_nm),
        metres(d.re_l_nm)
    );
    if let Some(c) = d.ce {
        s += &format!(
            "XCE{i} e{i} E {} w={} l={} m={}\n",
            tech.models.cmim,
            metres(c.w_nm),
            metres(c.l_nm),
            c.plates
        );
    }
    if let Some(rs) = d.sense {
        s += &format!(
            "XRS{i} e{i} {PIN_SENSE} SUB {} w={} l={} m=1 b=0\n",
            tech.models.rppd,
            metres(rs.w_nm),
            metres(rs.l_nm)
        );
    }
    s
}

/// CDL lines of unit i's Re and Ce: one device per drawn plate.
fn degen_cdl(tech: &Tech, n: &Netlist, i: usize) -> String {
    let Some(d) = n.degen else { return String::new() };
    let mut s = format!(
        "RE{i} e{i} E SUB {} w={} l={} b=0 m=1\n",
        tech.models.rppd,
        metres(d.re_w_nm),
        metres(d.re_l_nm)
    );
    if let Some(c) = d.ce {
        for k in 0..c.plates {
            let name = if c.plates == 1 { format!("CE{i}") } else { format!("CE{i}_{k}") };
            s += &format!(
                "{name} e{i} E {} w={} l={} m=1\n",
                tech.models.cmim,
                metres(c.w_nm),
                metres(c.l_nm)
            );
        }
    }
    if let Some(rs) = d.sense {
        s += &format!(
            "RS{i} e{i} {PIN_SENSE} SUB {} w={} l={} b=0 m=1\n",
            tech.models.rppd,
            metres(rs.w_nm),
            metres(rs.l_nm)
        );
    }
    s
}

/// Ballast segments of unit i as (device name, node a, node b); SPICE prefixes the name with X.
/// One segment: `R<i>` from BB to b<i> (the plain form). Several: `R<i>_<k>` from `b<i>_<k+1>`
/// (the last: BB) to `b<i>_<k>` (k = 0: b<i>), segment 0 touching the base.
fn segments(i: usize, n: u32) -> Vec<(String, String, String)> {
    if n <= 1 {
        return vec![(format!("R{i}"), "BB".into(), format!("b{i}"))];
    }
    let node = |k: u32| {
        if k == 0 {
            format!("b{i}")
        } else if k == n {
            "BB".to_string()
        } else {
            format!("b{i}_{k}")
        }
    };
    (0..n).map(|k| (format!("R{i}_{k}"), node(k + 1), node(k))).collect()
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
