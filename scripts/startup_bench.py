"""PONAR start-up bench on the netlists of one corner, with a probe in the adaptive tail's wire."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import startup  # noqa: E402
from model_bench import ModelError, deck_on_netlists, probed_core, run_ngspice, signoff_files  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
CORE = ROOT / "ip" / "ponar_core.spice"
TOP = ROOT / "ip" / "ponar.spice"

# the mirror's tail pin on a net of its own, joined to the amplifier's through vadaptive
BREAKS = (("xabl", "tail", "tail_abl"),)
PORTS = ("tail", "tail_abl")


def probed_top(text):
    """ponar with its core probed and the 0 V source vadaptive from tail_abl to tail."""
    lines = text.splitlines()
    cores = [index for index, line in enumerate(lines) if re.match(r"^xcore\s.*\sponar_core\s*$", line)]
    if len(cores) != 1:
        raise ModelError("ip/ponar.spice: expected one xcore line of ponar_core")
    words = lines[cores[0]].split()
    lines[cores[0]] = " ".join(words[:-1] + list(PORTS) + ["ponar_core_probed"])
    lines.insert(cores[0] + 1, "vadaptive tail_abl tail 0")
    body = [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(body) + "\n"


def main():
    folder, header, netlist = signoff_files()
    load = os.environ.get("SIGNOFF_ILOAD")
    if not load:
        raise ModelError("SIGNOFF_ILOAD is not set: the start-up rows give the load")

    core = folder / "ponar_core_probed.spice"
    core.write_text(probed_core(CORE.read_text(), BREAKS, PORTS))
    top = folder / "ponar_probed.spice"
    top.write_text(probed_top(TOP.read_text()))
    text = run_ngspice(deck_on_netlists(DECK, [header, netlist, core, top], load), folder, "startup")
    ratio = re.findall(r"^iab_ratio\s*=\s*(\S+)", text, re.MULTILINE)
    if len(ratio) != 1:
        raise ModelError(f"startup.log holds {len(ratio)} iab_ratio lines")
    print(f"iab_ratio = {ratio[0]}")
    startup.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, startup.WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
