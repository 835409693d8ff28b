import argparse
import os
import sys
from pathlib import Path

from giebel import ammeter, measure, power, standby
from giebel.cases import ROOT, case_deck, expand, expand_text, simulate

CHIP = ROOT / "circuits" / "giebel_sar.spice"
TOLERANCE = 0.01    # blocks against the supply total

# inputs at 0 and 0.9 V, the worse standby case; the reverse reads the same
STANDBY_CASE = ("inp_low", standby.CASES["inp_low"])


class Reading:
    """Average current of each rail and each ammeter over one window."""

    def __init__(self, rails, pins):
        self.rails = rails      # supply -> A drawn from it
        self.pins = pins        # meter -> A into the block's pin


def metered_deck(template, name, parameters, text, meters, view=None):
    """The case deck on the metered copy of the macro, writing a second table of the rails and ammeters."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck = case_deck(template, name, parameters, header, netlist, view)
    inlined = expand(CHIP)
    count = deck.count(inlined)
    if count != 1:
        raise measure.MeasurementError(f"{template}: the macro's netlist stands {count} times in the deck")
    deck = deck.replace(inlined, expand_text(text))

    lines = deck.splitlines()
    saves = [index for index, line in enumerate(lines) if line.split()[:1] == ["save"]]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(saves) != 1 or len(ends) != 1:
        raise measure.MeasurementError(f"{template}: {len(saves)} save and {len(ends)} .endc lines, one each expected")
    lines[saves[0]] += " " + " ".join(f"{meter.vector}#branch" for meter in meters)
    vectors = ["i(vvdd)", "i(vvref)", *[f"i({meter.vector})" for meter in meters]]
    lines.insert(ends[0], f"wrdata {name}_blocks.txt " + " ".join(vectors))
    return "\n".join(lines) + "\n"


def run(template, name, parameters, view=None):
    text, meters = ammeter.write()
    directory = Path(os.environ["SIGNOFF_DIR"])
    table = simulate(directory, name, metered_deck(template, name, parameters, text, meters, view))
    blocks = directory / f"{name}_blocks.txt"
    return table, measure.read_table(blocks, ["ivdd", "ivref", *[meter.name for meter in meters]]), meters


def reading(table, meters, start, stop):
    time = table["time"]
    rails = {"vdd": -measure.average(time, table["ivdd"], start, stop),
             "vref": -measure.average(time, table["ivref"], start, stop)}
    pins = {meter: measure.average(time, table[meter.name], start, stop) for meter in meters}
    return Reading(rails, pins)


def by_block(values):
    """Sum of each block's pins, in the order the blocks stand in the netlist."""
    blocks = {}
    for meter, value in values.items():
        blocks[meter.block] = blocks.get(meter.block, 0.0) + value
    return blocks


def check_sum(blocks, total, unit):
    summed = sum(blocks.values())
    if abs(summed - total) > TOLERANCE * abs(total):
        raise measure.MeasurementError(f"the blocks add up to {summed:.4g} {unit} against {total:.4g} {unit} "
                                       f"from the supplies, more than {TOLERANCE:.0%} apart")
    return summed


# STANDBY
def standby_lines(measured):
    """Figures in nA. A pin's current is positive into the block, so a block's sum is what it draws."""
    scale = 1e9
    total = sum(measured.rails.values())
    blocks = by_block(measured.pins)
    summed = check_sum(blocks, total, "A")
    lines = [f"{supply}_na = {value * scale:.4g}" for supply, value in measured.rails.items()]
    lines.append(f"total_na = {total * scale:.4g}")
    lines += [f"{meter.block}_{meter.supply}_na = {value * scale:.4g}" for meter, value in measured.pins.items()]
    lines += [f"{block}_na = {value * scale:.4g}" for block, value in blocks.items()]
    lines.append(f"blocks_na = {summed * scale:.4g}")
    return lines


def standby_bench():
    name, parameters = STANDBY_CASE
    _, table, meters = run(ROOT / "benches" / "standby.sp", name, parameters)
    return standby_lines(reading(table, meters, *standby.WINDOW))


# POWER
def power_lines(measured, vdd, vref):
    """Figures in uW. VDDL is counted at VDD, because the header passes it from VDD."""
    scale = 1e6
    voltages = {"vdd": vdd, "vref": vref, "vddl": vdd}
    rails = {supply: current * voltages[supply] for supply, current in measured.rails.items()}
    pins = {meter: current * voltages[meter.supply] for meter, current in measured.pins.items()}
    total = sum(rails.values())
    blocks = by_block(pins)
    summed = check_sum(blocks, total, "W")
    lines = [f"{supply}_uw = {value * scale:.4g}" for supply, value in rails.items()]
    lines.append(f"total_uw = {total * scale:.4g}")
    lines += [f"{meter.block}_{meter.supply}_uw = {value * scale:.4g}" for meter, value in pins.items()]
    lines += [f"{block}_uw = {value * scale:.4g}" for block, value in blocks.items()]
    lines.append(f"blocks_uw = {summed * scale:.4g}")
    return lines


def averaged(readings):
    count = len(readings)
    rails = {supply: sum(one.rails[supply] for one in readings) / count for supply in readings[0].rails}
    pins = {meter: sum(one.pins[meter] for one in readings) / count for meter in readings[0].pins}
    return Reading(rails, pins)


def power_bench():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    readings, codes = [], []
    for name, codes_of_run in power.RUNS.items():
        main_table, table, meters = run(power.TEMPLATE, f"cosim_{name}", power.parameters(codes_of_run), view="cosim")

        # frames, window and codes as the power bench reads them
        whole = measure.power_case(main_table, vdd, vref, power.PERIOD, power.FRAMES)
        measured = reading(table, meters, *whole.window)
        own = measured.rails["vdd"] * vdd + measured.rails["vref"] * vref
        if abs(own - (whole.supply + whole.reference)) > 1e-6 * abs(own):
            raise measure.MeasurementError(f"{own:.6g} W over the frames read here, "
                                           f"{whole.supply + whole.reference:.6g} W by the power bench's reading")
        readings.append(measured)
        codes += whole.codes
    lines = [f"code_{number} = {code}" for number, code in enumerate(codes)]
    return lines + power_lines(averaged(readings), vdd, vref)


BENCHES = {"standby": standby_bench, "power": power_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giebel.blocks")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        lines = BENCHES[args.bench]()
    except (measure.MeasurementError, KeyError, OSError) as error:
        print(f"blocks_{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
