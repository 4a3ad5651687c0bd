//! `ovarray tline`: placeholder until its issue lands (see the open issues).
use crate::tech::Tech;
use anyhow::{Result, bail};

#[derive(clap::Args, Debug)]
pub struct Args {}

pub fn run(_tech: &Tech, _args: Args) -> Result<()> {
    bail!("'ovarray tline' is not built yet")
}
