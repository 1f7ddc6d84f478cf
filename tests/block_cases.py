import functools
import pathlib
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "block/clkmon_core.v"


@functools.lru_cache(maxsize=None)
def joined(glue, build):
    """A cut-down glue joined to block/clkmon_core.v, mapped by the cell map for the kit build."""
    text = pathlib.Path(glue).read_text()
    if build == "custom":
        return text + CORE.read_text()
    with tempfile.TemporaryDirectory() as folder:
        core = pathlib.Path(folder) / "core.v"
        run = subprocess.run(["tclsh", str(ROOT / "block/cell_map.tcl"), "kit", str(CORE), str(core)],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        return text + core.read_text()
