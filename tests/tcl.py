import pathlib
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent


class TclError(Exception):
    pass


def run(script, *sources):
    """Run a Tcl script after sourcing project files; return its stdout, or raise TclError with its message."""
    head = "".join(f"source {{{ROOT / source}}}\n" for source in sources)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as file:
        file.write(head + script + "\n")
        file.flush()
        done = subprocess.run(["tclsh", file.name], capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise TclError(done.stderr.strip())
    return done.stdout.strip()
