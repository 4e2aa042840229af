import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import standby  # noqa: E402
from measure.environment import setting  # noqa: E402

HERE = ROOT / "benches" / "standby"
POWER_UP = ROOT / "benches" / "stim" / "macro_ic.sp"
STORED = {"power_up": None, "ones": 1, "zeros": 0}


def main():
    parser = argparse.ArgumentParser(description="Standby current for each stored word and input level.")
    parser.add_argument("--template", type=Path, default=HERE / "standby.sp", help="deck with @TOKENS@")
    arguments = parser.parse_args()
    work = Path(setting("SIGNOFF_DIR"))
    template = arguments.template.read_text()
    power_up = POWER_UP.read_text()

    # The three decks differ only in their stored words, so they run side by side, one thread each.
    started = {}
    for name, bit in STORED.items():
        states = work / f"{name}_states.sp"
        states.write_text(power_up if bit is None else standby.uniform_states(power_up, bit))
        text = template
        for token, value in (("@HEADER@", setting("SIGNOFF_HEADER")), ("@NETLIST@", setting("SIGNOFF_NETLIST")),
                             ("@ROOT@", str(ROOT)), ("@STATES@", str(states))):
            text = text.replace(token, value)
        if "@" in text:
            raise SystemExit(f"error: {arguments.template} holds a token that is not filled")
        deck = work / f"{name}.sp"
        deck.write_text(text)
        log = open(work / f"{name}.log", "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=work, stdout=log,
                                          stderr=subprocess.STDOUT), log)

    currents = {}
    for name, (process, log) in started.items():
        process.wait()
        log.close()
        text = (work / f"{name}.log").read_text()
        if process.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise SystemExit(f"error: ngspice failed on {name}.sp, see {work / f'{name}.log'}")
        for level, current in standby.case_currents(text).items():
            currents[f"{name}_{level}"] = current

    for case, current in currents.items():
        print(f"idd_{case}_ua = {current:.6g}")
    case, current = standby.worst(currents)
    print(f"worst case: {case}")
    print(f"idd_ua = {current:.6g}")


if __name__ == "__main__":
    main()
