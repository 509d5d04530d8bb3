"""ngspice runs of the command benches, in the bench's own folder."""

import subprocess
from pathlib import Path

# the same ngspice settings as the sign-off decks get
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceError(RuntimeError):
    pass


def run(folder, name, text, osdi=None):
    """Write the deck NAME.sp into the folder, run it there and return its log's text.

    osdi names a compiled Verilog-A model that ngspice loads before the deck.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT + (f"osdi {osdi}\n" if osdi else ""))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if status.returncode != 0:
        raise SpiceError(f"ngspice failed on {name}.sp (exit {status.returncode}), see {log.name}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SpiceError(f"ngspice reported '{errors[0]}' on {name}.sp, see {log.name}")
    return text


def block_deck(body, header, netlist, supply):
    """A block deck of the project run on the bench's models and cells at the given supply.

    The deck keeps its title line, and its {vdd} and {vddpa} take the supply's values,
    which override the header's own.
    """
    title, _, rest = body.partition("\n")
    return "\n".join([title, f".include {header}", f".param vdd={supply.vdd} vddpa={supply.vddpa}",
                      f".include {netlist}", rest])
