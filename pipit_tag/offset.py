"""Column offset referred to the cell gate, from columns with their cells in one netlist."""

import math
import statistics

COLUMNS = 16
ROWS = 16
SEARCH_WINDOW = 0.1
SEARCH_STEPS = 9
DECIDE_AT = "6.3n"
SENSE_AT = "3.99n"


def _device(column, row, side):
    return f"@m.xcell{column}_{row}.xm{side}.msky130_fd_pr__nfet_01v8[delvto]"


def deck(header_path, netlist_path, vdd):
    """The bench: sixteen columns, each with its sixteen cells, one row of them driven, a search for every column's flip point."""
    lines = ["* pipit-tag column offset", f'.include "{header_path}"', f'.include "{netlist_path}"', ""]
    lines += ["* supply and gate common mode",
              "VSUP rail 0 {vdd}",
              "IREP rail rep 40u"]
    lines += [f"XREP{index} rep rep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
              for index in range(16)]
    lines += ["* the centre tap sits four units above the replicas",
              "ECM cm 0 rep 0 1", "VUP common cm 0.038", ""]
    lines += ["* clocks through 200 Ohm",
              "VPRE prei 0 pulse(0 {vdd} 1.5n 100p 100p 20n 40n)", "RPRE prei preb 200",
              "VSAE saei 0 pulse(0 {vdd} 4n 100p 100p 20n 40n)", "RSAE saei sae 200", ""]
    for column in range(COLUMNS):
        lines += [f"* column {column}",
                  f"VDV{column} dv{column} 0 dc 0",
                  f"EGP{column} gpi{column} common dv{column} 0 0.5",
                  f"EGN{column} gni{column} common dv{column} 0 -0.5",
                  f"RGP{column} gpi{column} gp{column} 2k",
                  f"RGN{column} gni{column} gn{column} 2k",
                  f"XCELL{column}_0 blp{column} bln{column} gp{column} gn{column} 0 pt_cell"]
        lines += [f"XCELL{column}_{row} blp{column} bln{column} 0 0 0 pt_cell" for row in range(1, ROWS)]
        lines += [f"CWP{column} blp{column} 0 10f", f"CWN{column} bln{column} 0 10f",
                  f"XCOL{column} blp{column} bln{column} preb sae sa{column} rail rail 0 pt_column",
                  f"CL{column} sa{column} 0 5f"]
    half = vdd / 2
    control = [".control", "set num_threads=1", "setplot const"]
    control += [f"let {name}{column} = 0" for column in range(COLUMNS) for name in ("lo", "hi", "mid")]
    control += ["op"]
    for column in range(COLUMNS):
        for row in range(ROWS):
            control.append(f"let dvt_{column}_{row} = {_device(column, row, 'n')} - {_device(column, row, 'p')}")
            control.append(f"print dvt_{column}_{row}")
        control += [f"let const.lo{column} = -dvt_{column}_0 - {SEARCH_WINDOW}", f"let const.hi{column} = -dvt_{column}_0 + {SEARCH_WINDOW}"]

    def decide(prefix, value):
        step = [f"alter vdv{column} dc = {value}{column}" for column in range(COLUMNS)]
        step += ["tran 0.1n 6.5n"]
        step += [f"meas tran {prefix}{column} find v(sa{column}) at={DECIDE_AT}" for column in range(COLUMNS)]
        return step

    control += ["setplot const"]
    control += decide("low", "lo") + [f"print low{column}" for column in range(COLUMNS)]
    control += decide("high", "hi") + [f"print high{column}" for column in range(COLUMNS)]
    control += [f"repeat {SEARCH_STEPS}"]
    control += [f"let const.mid{column} = (lo{column} + hi{column}) / 2" for column in range(COLUMNS)]
    control += decide("out", "mid")
    for column in range(COLUMNS):
        control += [f"if out{column} > {half}", f"let const.hi{column} = mid{column}", "else", f"let const.lo{column} = mid{column}", "end"]
    control += ["end"]
    control += [f"let const.mid{column} = (lo{column} + hi{column}) / 2" for column in range(COLUMNS)]
    control += [f"let flip{column} = mid{column}" for column in range(COLUMNS)]
    control += [f"print flip{column}" for column in range(COLUMNS)]
    # At its flip point a column's bitline split at the sense edge is the amplifier's own offset
    control += decide("final", "mid")
    for column in range(COLUMNS):
        control += [f"meas tran linen{column} find v(bln{column}) at={SENSE_AT}", f"meas tran linep{column} find v(blp{column}) at={SENSE_AT}",
                    f"let split{column} = linen{column} - linep{column}", f"print split{column}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def flips_and_thresholds(found, vdd):
    """Each column's flip point and its driven cell's dVT, and every cell's dVT. Raises where the search lost its bracket."""
    flips, driven, every = [], [], []
    for column in range(COLUMNS):
        low, high = found.get(f"low{column}"), found.get(f"high{column}")
        if low is None or high is None or "flip%d" % column not in found:
            raise ValueError(f"column {column}: the search printed no result")
        if not (low < vdd / 2 < high):
            raise ValueError(f"column {column}: the flip point lies outside +/- {SEARCH_WINDOW * 1000:.0f} mV of the cell's own dVT")
        flips.append(found[f"flip{column}"])
        for row in range(ROWS):
            name = f"dvt_{column}_{row}"
            if name not in found:
                raise ValueError(f"no {name} was printed")
            every.append(found[name])
        driven.append(found[f"dvt_{column}_0"])
    return flips, driven, every


def sense_offsets(found):
    """The bitline split of each column at its flip point, which is its sense amplifier's offset at the bitlines."""
    missing = [column for column in range(COLUMNS) if f"split{column}" not in found]
    if missing:
        raise ValueError(f"column {missing[0]}: no bitline split at the flip point was printed")
    return [found[f"split{column}"] for column in range(COLUMNS)]


def column_offsets(flips, driven):
    """A column flips where VGP - VGN = -dVT + offset, so its offset at the gate is flip + dVT."""
    if len(flips) != len(driven) or not flips:
        raise ValueError("flip points and cell thresholds must pair up")
    return [flip + threshold for flip, threshold in zip(flips, driven)]


def ratio(offsets, cell_thresholds):
    """The columns' offset sigma, taken about zero so a shared offset counts, over the cell pairs' dVT sigma."""
    if len(offsets) < 2 or len(cell_thresholds) < 2:
        raise ValueError("a sigma needs two values or more")
    offset_sigma = math.sqrt(sum(value * value for value in offsets) / len(offsets))
    cell_sigma = statistics.stdev(cell_thresholds)
    if cell_sigma <= 0:
        raise ValueError("the cells show no mismatch")
    return offset_sigma / cell_sigma, offset_sigma, cell_sigma
