"""ovarray's flow: benches, sign-off, reports (one folder per flow, shared helpers in common).

SIGTERM is turned into KeyboardInterrupt here, as SIGINT already is: a terminated bench then
unwinds like an interrupted one, so subprocess.run ends its child (ngspice, KLayout) and every
`finally` (an ngspice session's close, a writer's temporary) runs instead of the children
running on unowned. The interrupt is reported in one line, not a traceback."""
import signal as _signal
import sys as _sys
import threading as _threading


def _terminate(signum, frame):
    # ngspice runs on worker threads too: end them all, then unwind the main thread
    try:
        from ovflow import common
        common.kill_children()
    except Exception:
        pass
    raise KeyboardInterrupt(f"signal {signum}")


def _one_line(kind, value, tb, _default=_sys.excepthook):
    if issubclass(kind, KeyboardInterrupt):
        print(f"interrupted ({value or 'signal 2'}): its child processes were ended",
              file=_sys.stderr)
        return
    _default(kind, value, tb)


if _threading.current_thread() is _threading.main_thread():
    _signal.signal(_signal.SIGTERM, _terminate)
    _signal.signal(_signal.SIGINT, _terminate)
    _sys.excepthook = _one_line
