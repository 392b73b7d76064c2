#!/usr/bin/env python3
"""Type out xschem/mascal_trimdac.sch, the trim DAC's regular unit array."""

import pathlib
import sys

import xschem_sheet

SCRIPT = "tools/mascal_trimdac_schematic.py"
OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "xschem" / "mascal_trimdac.sch"

# Unit current source, repeated so that every unit draws its own mismatch
UNIT_W, UNIT_L = 4, 20
REFERENCE_UNITS = 6
# Groups of units: bit 8 down to bit 4, then one unit for the divider
GROUPS = [(8, 16), (7, 8), (6, 4), (5, 2), (4, 1)]
# Divider below the last unit: bits 3..0 and a termination, in sixteenths
DIVIDER = [(3, 8), (2, 4), (1, 2), (0, 1)]
DIVIDER_W, DIVIDER_L = 1, 4
# Gate-line filter: series NMOS at zero current (~30 Mohm in all, pole ~0.4 kHz on the
# line), gates biased by MRB (two 0.5/20 on the line) into the diode MRD
FILTER_W, FILTER_L, FILTER_COUNT = 0.5, 20, 2
RBIAS_W, RBIAS_COUNT = 0.5, 2
RDIODE_W, RDIODE_L = 0.5, 1
# Bypass of the filter during power-up
BYPASS_W, BYPASS_L = 0.5, 0.15
# Timer: TIMER_COUNT devices of TIMER_W/UNIT_L in series on the line (~10 nA) into an
# NMOS capacitor (~2 pF): 60-95 us from the clamp's release over the corners
TIMER_W, TIMER_COUNT = 0.5, 6
TIMER_CAP_W, TIMER_CAP_L = 12, 20

MOS_PROPERTIES = """nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class Sheet(xschem_sheet.Sheet):
    def mos(self, name, model, x, y, drain, gate, source, body, width, length, mult=1):
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"L={length}\nW={width}\nmult={mult}\n{MOS_PROPERTIES}\nmodel={model}\nspiceprefix=X\n}}")
        pmos = model.startswith("pfet")
        top, bottom = (source, drain) if pmos else (drain, source)
        self.label(top, x + 20, y - 30)
        self.label(gate, x - 20, y, left=True)
        self.label(bottom, x + 20, y + 30)
        self.label(body, x + 20, y)


def build():
    sheet = Sheet()
    sheet.text(f"Written by {SCRIPT}: edit the script, not this file.", -400, -900, 0.3)
    sheet.text("MASCAL trim DAC", -400, -850, 0.4)

    # Ports, in the symbol's order
    for index, net in enumerate(["VDD", "VSS", "IREF"]):
        sheet.pin("iopin" if net != "IREF" else "ipin", net, -400, -780 + 30 * index)
    for bit in range(9):
        sheet.pin("ipin", f"D{bit}", -400, -690 + 30 * bit)
    sheet.pin("opin", "TA", -400, -400)
    sheet.pin("opin", "TB", -400, -370)

    # Reference diode
    sheet.text(f"Reference: {REFERENCE_UNITS} units in parallel, plus MRB's share of IREF\n"
               "(~0.2 unit): I_FS = 32/6.2 x IREF x 511/512 = 5.17 uA at IREF = 1 uA.\n"
               "Six, not seven: +13.5 % range for +-4 mV at ss_cold (IBD is 0.75 uA there).\n"
               "Retune I_FS here (mult, or W within 3-5 um).", -200, -380)
    sheet.mos("MREF", "pfet_01v8", -200, -200, "IREF", "IREF", "VDD", "VDD",
              UNIT_W, UNIT_L, REFERENCE_UNITS)

    # Gate-line filter and its power-up bypass
    sheet.text("Filter. IREF's current noise (mostly the bias's NMOS flicker, ~3 pA/rtHz\n"
               "at 10 kHz) reaches the line as i/gm_ref and the output 32/6 times larger:\n"
               "14 pA/rtHz at code 0 or 511 without it. MF0-MF1 in series, no DC current,\n"
               "against the units' gate capacitance (~12 pF, to VDD, so the line follows\n"
               "VDD) put a pole near 0.4 kHz; their own noise is thermal only.", -1500, -1050)
    sheet.text("MRB (two scaled units in series, ~35 nA) feeds the diode MRD, whose source\n"
               "sits on IREF, so MF's gates sit one V_GS(MRD) above their channel: weak\n"
               "inversion at V_DS = 0, g = I(MRB)/V_T x (W/L)_MF/(W/L)_MRD, ~15 Mohm each,\n"
               "tracking IREF and temperature. MRB's current is taken from IREF, not added.\n"
               "Leakage of the n+ junctions on the line through 30 Mohm: ~1 mV at 125 C,\n"
               "under 1 % of I_FS and the same on TA and TB; 0.05 mV at 27 C.", -1500, -900)
    rbias_nodes = ["VDD"] + [f"rbias{k}" for k in range(1, RBIAS_COUNT)] + ["filtergate"]
    for k in range(RBIAS_COUNT):
        sheet.mos(f"MRB{k}", "pfet_01v8", -1500 + 150 * k, -700, rbias_nodes[k + 1], "line",
                  rbias_nodes[k], "VDD", RBIAS_W, UNIT_L)
    sheet.mos("MRD", "nfet_01v8", -1500, -550, "filtergate", "filtergate", "IREF", "VSS",
              RDIODE_W, RDIODE_L)
    nodes = ["IREF"] + [f"filter{k}" for k in range(1, FILTER_COUNT)] + ["line"]
    for k in range(FILTER_COUNT):
        sheet.mos(f"MF{k}", "nfet_01v8", -1100 + 150 * k, -700, nodes[k + 1], "filtergate", nodes[k],
                  "VSS", FILTER_W, FILTER_L)
    sheet.mos("MBYP", "nfet_01v8", -1100, -550, "line", "bypass", "IREF", "VSS", BYPASS_W, BYPASS_L)
    sheet.text("MBYP 0.5/0.15: shorts the filter from power-up until the timer runs out;\n"
               "on, V_GS = the units' V_SG (>= 1.1 V), a few kohm against 1/gm_ref ~100 kohm;\n"
               "off, V_GS = -V(line). Narrow: its drain junction leaks into the line.", -1500, -440)

    # Unit current sources
    sheet.text("Units: 4/20 standard Vt, 162 nA each (0.8 uA/sq, gm/Id ~10 /V).\n"
               "80 um2 a unit, so mid-scale DNL spreads ~0.45 LSB rms over mismatch.\n"
               "Area is held there by the gate line's settling: ~3100 um2 of gate\n"
               "on one line driven by 1 uA. One unit is 16 LSB.", 0, -380)
    units = [(f"src{bit}", count) for bit, count in GROUPS] + [("srclsb", 1)]
    index = 0
    for net, count in units:
        for _ in range(count):
            sheet.mos(f"MU{index}", "pfet_01v8", 100 * index, -200, net, "line", "VDD", "VDD",
                      UNIT_W, UNIT_L)
            index += 1

    # Steering switches for bits 8..4
    sheet.text("Steering: W/L = units x 1/1, 0.15 uA/sq; gate at VSS when on,\n"
               "so the source node sits ~1.2 V and the switch cascodes its units", 0, -20)
    for position, (bit, count) in enumerate(GROUPS):
        x = 300 * position
        sheet.mos(f"MA{bit}", "pfet_01v8", x, 100, "TA", f"inverted{bit}", f"src{bit}", "VDD", count, 1)
        sheet.mos(f"MB{bit}", "pfet_01v8", x + 150, 100, "TB", f"D{bit}", f"src{bit}", "VDD", count, 1)

    # Divider for bits 3..0
    sheet.text("Divider: the last unit splits 8:4:2:1:1 by the on switches,\n"
               "all saturated with their gates at VSS. 1/4 a sixteenth, weak inversion:\n"
               "~9 % a sixteenth, 0.25 LSB on bit 3. The termination goes to VSS.", 1600, -20)
    for position, (bit, count) in enumerate(DIVIDER):
        x = 1600 + 300 * position
        sheet.mos(f"MA{bit}", "pfet_01v8", x, 100, "TA", f"inverted{bit}", "srclsb", "VDD",
                  DIVIDER_W, DIVIDER_L, count)
        sheet.mos(f"MB{bit}", "pfet_01v8", x + 150, 100, "TB", f"D{bit}", "srclsb", "VDD",
                  DIVIDER_W, DIVIDER_L, count)
    sheet.mos("MTERM", "pfet_01v8", 2800, 100, "VSS", "VSS", "srclsb", "VDD", DIVIDER_W, DIVIDER_L)

    # Local inverters
    sheet.text("Complements: minimum inverters, one a bit", 0, 250)
    for bit in range(9):
        x = 200 * bit
        sheet.mos(f"MIP{bit}", "pfet_01v8", x, 350, f"inverted{bit}", f"D{bit}", "VDD", "VDD", 0.84, 0.15)
        sheet.mos(f"MIN{bit}", "nfet_01v8", x, 500, f"inverted{bit}", f"D{bit}", "VSS", "VSS", 0.42, 0.15)

    # Power-up clamp
    sheet.text("Power-up clamp. The gate line comes up with VDD and IREF alone would\n"
               "take ~10 us to pull it down. kick starts low, so MCLAMP pulls the line\n"
               "until MSENSE (two units) conducts near the units' own V_SG and lifts kick.\n"
               "kick then stays at VDD, MCLAMP is off, and no static current flows.", 2000, 250)
    sheet.mos("MSENSE", "pfet_01v8", 2000, 450, "kick", "line", "VDD", "VDD", UNIT_W, UNIT_L, 2)
    sheet.mos("MHOLD", "nfet_01v8", 2200, 450, "VSS", "kick", "VSS", "VSS", 2, 2)
    sheet.mos("MKICKP", "pfet_01v8", 2400, 450, "clamping", "kick", "VDD", "VDD", 0.42, 1)
    sheet.mos("MKICKN", "nfet_01v8", 2400, 600, "clamping", "kick", "VSS", "VSS", 0.42, 1)
    sheet.mos("MCLAMP", "nfet_01v8", 2600, 450, "IREF", "clamping", "VSS", "VSS", 0.42, 8)
    sheet.text("MHOLD: 4 um2 holds kick low while VDD ramps.\n"
               "MCLAMP: 0.42/8, overshoot ~25 mV at ss, -40 C.", 2150, 650)

    # Bypass timer
    sheet.text("Bypass timer. clamping holds timer at VSS; then MTIME0-5, scaled units on\n"
               "the line, charge MTCAP, and MBYP lets go when timer passes the inverter's\n"
               "threshold: 60-95 us after the clamp lets go, after the calibration's first\n"
               "decisions and long after the bias has settled, on a 100 us ramp as well\n"
               "(the clamp holds until the bias runs). Opening moves the line < 0.1 mV.", 2000, 750)
    timer_nodes = ["VDD"] + [f"time{k}" for k in range(1, TIMER_COUNT)] + ["timer"]
    for k in range(TIMER_COUNT):
        sheet.mos(f"MTIME{k}", "pfet_01v8", 2000 + 150 * k, 950, timer_nodes[k + 1], "line",
                  timer_nodes[k], "VDD", TIMER_W, UNIT_L)
    sheet.mos("MTRST", "nfet_01v8", 2000, 1150, "timer", "clamping", "VSS", "VSS", 0.5, 4)
    sheet.mos("MTCAP", "nfet_01v8", 2200, 1150, "VSS", "timer", "VSS", "VSS", TIMER_CAP_W, TIMER_CAP_L)
    sheet.mos("MTINVP", "pfet_01v8", 2400, 1150, "bypass", "timer", "VDD", "VDD", 0.5, 4)
    sheet.mos("MTINVN", "nfet_01v8", 2400, 1300, "bypass", "timer", "VSS", "VSS", 0.5, 4)
    sheet.text("MTRST 0.5/4: long against leakage at 125 C.\n"
               "MTINV 0.5/4: slow edge on MBYP, little crowbar current.", 2000, 1400)

    return xschem_sheet.HEADER + "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    # An optional argument writes the sheet elsewhere, for trial runs
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    target.write_text(build())
    print(f"wrote {target}")
