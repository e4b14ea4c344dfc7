# ----------------------------------------------------------------------------
# deck.py  bench decks with another two-port in place
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from meas import MeasurementError


BEGIN = "* dut begin"
END   = "* dut end"


def swap_dut(deck_text, netlist_text):
    """Deck text with the lines between the dut markers replaced."""
    lines = deck_text.splitlines()
    marks = [line.strip().lower() for line in lines]
    if marks.count(BEGIN) != 1 or marks.count(END) != 1:
        raise MeasurementError("the deck needs exactly one dut begin and one dut end line")
    begin = marks.index(BEGIN)
    end   = marks.index(END)
    if end < begin:
        raise MeasurementError("dut end comes before dut begin")
    block = netlist_text.strip("\n").splitlines()
    return "\n".join(lines[:begin + 1] + block + lines[end:]) + "\n"


def write_variant(deck_path, netlist_text, out_path, temp, vdd):
    """A copy of a bench deck around another netlist, with the header signoff adds."""
    deck_text = Path(deck_path).read_text()
    lines = swap_dut(deck_text, netlist_text).splitlines()

    # the title line stays first
    header = [f".temp {temp:g}", f".param vdd={vdd:g}"]
    out_path = Path(out_path)
    out_path.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    return out_path


def run_ngspice(deck_path, timeout=120, environment=None):
    """ngspice -b in the deck's folder; an error line or a bad exit raises."""
    deck_path = Path(deck_path)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=deck_path.parent, capture_output=True, text=True,
            timeout=timeout, env=environment)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran over {timeout} s on {deck_path}") from None
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck_path}:\n" + "\n".join(errors or output.splitlines()[-20:]))
    return output
