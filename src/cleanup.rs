//! An interrupted run leaves nothing behind. Temporaries (files and folders a writer fills
//! before renaming them into place) and child processes (KLayout making a PCell) are
//! registered here while they exist; on SIGINT or SIGTERM a watcher thread ends every child's
//! process group, removes every temporary and exits with 128 + the signal. The two signals
//! are blocked in every other thread (`install` runs first in `main`), so the watcher is the
//! only one that sees them and does its work outside a signal handler. Children run in their
//! own process group with the signals unblocked: a terminal's Ctrl-C reaches the compiler,
//! which ends them.

use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command};
use std::sync::Mutex;

static TEMPS: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());
static CHILDREN: Mutex<Vec<i32>> = Mutex::new(Vec::new());

fn signal_set() -> libc::sigset_t {
    // SAFETY: sigemptyset/sigaddset initialise and fill a plain sigset_t we own.
    unsafe {
        let mut set: libc::sigset_t = std::mem::zeroed();
        libc::sigemptyset(&mut set);
        libc::sigaddset(&mut set, libc::SIGINT);
        libc::sigaddset(&mut set, libc::SIGTERM);
        set
    }
}

/// Block SIGINT/SIGTERM in this thread (and every thread it starts later) and start the
/// watcher. Call once, first thing in `main`, before any other thread exists.
pub fn install() {
    let set = signal_set();
    // SAFETY: pthread_sigmask on the calling thread with a valid set.
    unsafe {
        libc::pthread_sigmask(libc::SIG_BLOCK, &set, std::ptr::null_mut());
    }
    std::thread::spawn(move || {
        let mut sig: libc::c_int = 0;
        // SAFETY: sigwait with a valid set and out-pointer; the signals are blocked here.
        if unsafe { libc::sigwait(&set, &mut sig) } != 0 {
            return;
        }
        end_all();
        std::process::exit(128 + sig);
    });
}

/// End every registered child's process group and remove every registered temporary.
fn end_all() {
    let pids: Vec<i32> = CHILDREN.lock().map(|v| v.clone()).unwrap_or_default();
    for pid in pids {
        // SAFETY: kill() on a process group this process started (negative pid = group).
        unsafe {
            libc::kill(-pid, libc::SIGTERM);
        }
    }
    let temps: Vec<PathBuf> = TEMPS.lock().map(|v| v.clone()).unwrap_or_default();
    for p in temps {
        if p.is_dir() {
            let _ = std::fs::remove_dir_all(&p);
        } else {
            let _ = std::fs::remove_file(&p);
        }
    }
}

/// A temporary path, registered while the guard lives. Dropping the guard only unregisters
/// it: the writer itself renames or removes the path on its normal and error paths.
pub struct Temp(PathBuf);

impl Temp {
    pub fn new(path: &Path) -> Temp {
        if let Ok(mut v) = TEMPS.lock() {
            v.push(path.to_path_buf());
        }
        Temp(path.to_path_buf())
    }

    pub fn path(&self) -> &Path {
        &self.0
    }
}

impl Drop for Temp {
    fn drop(&mut self) {
        if let Ok(mut v) = TEMPS.lock() {
            if let Some(i) = v.iter().rposition(|p| *p == self.0) {
                v.remove(i);
            }
        }
    }
}

/// Run a command to completion in its own process group, registered so that a signal ends it.
pub fn output(cmd: &mut Command) -> std::io::Result<std::process::Output> {
    let set = signal_set();
    cmd.process_group(0)
        .stdout(std::process::Stdio::piped())
        .stderr(std::process::Stdio::piped());
    // SAFETY: between fork and exec only pthread_sigmask, which is async-signal-safe.
    unsafe {
        cmd.pre_exec(move || {
            libc::pthread_sigmask(libc::SIG_UNBLOCK, &set, std::ptr::null_mut());
            Ok(())
        });
    }
    // registered under the lock: a signal that arrives while the child starts waits for it
    let child: Child = {
        let mut v = CHILDREN.lock().map_err(|_| std::io::Error::other("child registry poisoned"))?;
        let c = cmd.spawn()?;
        v.push(c.id() as i32);
        c
    };
    let pid = child.id() as i32;
    let out = child.wait_with_output();
    if let Ok(mut v) = CHILDREN.lock() {
        v.retain(|p| *p != pid);
    }
    out
}
