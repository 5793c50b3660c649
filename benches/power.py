#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from decks import DeckError, figure, simulate, write_deck  # noqa: E402

# The replayed replica answers of benches/power_logic.sp end the search at this code. Any other
# result means that the routed netlist does not do what the logic does, and its power is not read.
LOGIC_CODE = 11


def logic_result(log, where):
    code = figure(log, "logic_code", where)
    failed = figure(log, "logic_cal_fail", where)
    if code != LOGIC_CODE or failed != 0:
        raise DeckError(f"{where}: the routed logic ended at code {code:g} with cal_fail {failed:g}, "
                        f"expected code {LOGIC_CODE} with cal_fail 0")


def total(analog_log, logic_log):
    """Figures of both runs; the power row counts the analog part's vdd and vref and the logic's vdd."""
    figures = {name: figure(analog_log, name, "power.log")
               for name in ("analog_mw", "analog_20_cycles_mw", "analog_10_cycles_mw")}
    logic_result(logic_log, "power_logic.log")
    for name in ("logic_mw", "logic_search_mw"):
        figures[name] = figure(logic_log, name, "power_logic.log")
    figures["total_mw"] = figures["analog_mw"] + figures["logic_mw"]
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"power: {error.args[0]} is not set")
    if not (ROOT / "build/logic/calibration_logic.sp").is_file():
        sys.exit("power: build/logic/calibration_logic.sp is missing; make logic writes it")
    try:
        analog = write_deck("benches/power.sp", folder, "power.sp", header, netlist, {})
        logic = write_deck("benches/power_logic.sp", folder, "power_logic.sp", header, None, {})
        figures = total(simulate(analog, folder, "power.log"), simulate(logic, folder, "power_logic.log"))
    except (DeckError, OSError) as error:
        sys.exit(f"power: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
