//! An interrupted run leaves nothing behind. Temporaries (files and folders a writer fills
//! before renaming them into place) and child processes (KLayout making a PCell) are
//! registered here while they exist; on SIGINT or SIGTERM a watcher thread marks the run as
//! interrupted, kills every child's process group, removes every temporary and then ends the
//! process by the same signal (so a calling shell or make sees an interrupt, not an error).
//! The two signals are blocked in every other thread (`install` runs first in `main`), so the
//! watcher is the only one that sees them and does its work outside a signal handler. While
//! it works it holds both registries, so nothing new is registered behind its back, and the
//! main thread, whose child it has just killed, parks instead of reporting that failure
//! (`park_if_interrupted`). Children run in their own process group with the signals
//! unblocked: a terminal's Ctrl-C reaches the compiler, which ends them.

use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, Ordering};

static TEMPS: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());
static CHILDREN: Mutex<Vec<i32>> = Mutex::new(Vec::new());
static INTERRUPTED: AtomicBool = AtomicBool::new(false);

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
        INTERRUPTED.store(true, Ordering::SeqCst);
        end_all();
        // die by the signal itself: default action, unblocked, raised again
        // SAFETY: plain libc calls on this process with valid arguments.
        unsafe {
            libc::signal(sig, libc::SIG_DFL);
            let mut one: libc::sigset_t = std::mem::zeroed();
            libc::sigemptyset(&mut one);
            libc::sigaddset(&mut one, sig);
            libc::pthread_sigmask(libc::SIG_UNBLOCK, &one, std::ptr::null_mut());
            libc::raise(sig);
        }
        std::process::exit(128 + sig);
    });
}

/// The main thread's error path: once the watcher has started, a failure it caused (a killed
/// child) is not reported; the thread waits for the watcher to end the process.
pub fn park_if_interrupted() {
    while INTERRUPTED.load(Ordering::SeqCst) {
        std::thread::park();
    }
}

/// Kill every registered child's process group and wait (a bounded number of polls) until
/// each child is gone or a zombie, then remove every registered temporary. Both registries
/// stay locked: the process ends right after.
fn end_all() {
    let children = CHILDREN.lock().unwrap_or_else(|e| e.into_inner());
    for &pid in children.iter() {
        // SAFETY: kill() on a process group this process started (negative pid = group).
        unsafe {
            libc::kill(-pid, libc::SIGKILL);
        }
    }
    for &pid in children.iter() {
        for _ in 0..2000 {
            let state = std::fs::read_to_string(format!("/proc/{pid}/stat")).unwrap_or_default();
            // the field after the command name in parentheses is the state
            let gone = state.rsplit(')').next().map(|s| s.trim_start().starts_with('Z')).unwrap_or(true)
                || state.is_empty();
            if gone {
                break;
            }
            std::thread::sleep(std::time::Duration::from_millis(1));
        }
    }
    let temps = TEMPS.lock().unwrap_or_else(|e| e.into_inner());
    for p in temps.iter() {
        if p.is_dir() {
            let _ = std::fs::remove_dir_all(p);
        } else {
            let _ = std::fs::remove_file(p);
        }
    }
    std::mem::forget(temps);
    std::mem::forget(children);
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
    park_if_interrupted();
    if let Ok(mut v) = CHILDREN.lock() {
        v.retain(|p| *p != pid);
    }
    out
}
