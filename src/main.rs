//! ovarray: tiles IHP SG13G2 npn13G2 unit cells into power transistors and sizes the
//! two-stage 30 GHz driver rivals. One subcommand per job; one module per view.

use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

use ovarray::{array, cleanup, size, tech, thermal, tline};

#[derive(Parser)]
#[command(name = "ovarray", version, about = "SG13G2 npn13G2 power-cell compiler and PA sizing")]
struct Cli {
    /// Technology file (default: $OV_TECH or tech/sg13g2.toml)
    #[arg(long, global = true)]
    tech: Option<PathBuf>,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Print the corners the technology file defines
    Corners,
    /// Tile npn13G2 unit cells into a power cell: GDS, LEF, SPICE, CDL, thermal views
    Array(array::Args),
    /// Size the unit cell, arrays and matching networks from the device sweeps
    Size(size::Args),
    /// Own lossy transmission-line / inductor model: R(f), L, C, loss, Q
    Tline(tline::Args),
    /// Distance-coupled thermal netlist of an array
    Thermal(thermal::Args),
}

fn run(cli: Cli) -> Result<()> {
    let tech = tech::Tech::load(&cli.tech.unwrap_or_else(tech::Tech::default_path))?;
    match cli.cmd {
        Cmd::Corners => {
            for (name, c) in &tech.corners {
                println!("{name}: {} {} {} {} {} C", c.hbt, c.mos, c.res, c.cap, c.temp_c);
            }
        }
        Cmd::Array(a) => array::run(&tech, a)?,
        Cmd::Size(a) => size::run(&tech, a)?,
        Cmd::Tline(a) => tline::run(&tech, a)?,
        Cmd::Thermal(a) => thermal::run(&tech, a)?,
    }
    Ok(())
}

fn main() {
    // SIGINT/SIGTERM end children and remove temporaries (src/cleanup.rs)
    cleanup::install();
    // a command-line error is one line too (clap prints a usage block): its first line and the
    // argument it names; --help and --version print as usual
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) => {
            use clap::error::ErrorKind::*;
            if matches!(e.kind(), DisplayHelp | DisplayVersion | DisplayHelpOnMissingArgumentOrSubcommand) {
                e.exit();
            }
            let text = e.to_string();
            let head: Vec<&str> = text.lines().take_while(|l| !l.starts_with("Usage:")).map(str::trim).filter(|l| !l.is_empty()).collect();
            eprintln!("{}", head.join(" "));
            std::process::exit(2);
        }
    };
    let result = run(cli);
    // a failure the interrupt caused is not reported: the watcher ends the process
    cleanup::park_if_interrupted();
    if let Err(e) = result {
        // One line: the chain of causes joined, no backtrace.
        // (a cause may span lines itself, e.g. a TOML parse error with its source excerpt)
        let msg: Vec<String> = e
            .chain()
            .map(|c| c.to_string().split_whitespace().collect::<Vec<_>>().join(" "))
            .collect();
        eprintln!("error: {}", msg.join(": "));
        std::process::exit(2);
    }
}
