#!/usr/bin/env python3
"""MASCAL model bench: the real-number model's parameters from block decks, the model's
gain and trimmed offset, and the same figures on transistors.

Run by signoff as a command bench at each corner (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP set). It:
  1. runs the block decks of benches/model/ through the corner's header and the cells'
     netlists: A1 and A2 each in its place with its load (normal-mode input, open-loop
     gain and phase, the balance in calibration and its sensitivity to trim current,
     A2's output limits), the gain network's four resistors, the two DACs' currents;
  2. writes the model's parameters (model_params.txt, one "name = value" a line);
  3. compiles and runs the model (model/sources.f, mode channel): calibration through
     the FSM, trimmed offset, gain at 1 kHz;
  4. runs the core on transistors: trim words by the operating-point search of the cmrr
     bench, the trimmed offset, the gain at 1 kHz;
  5. prints both and their differences. Any failed simulation, missing figure or
     garbled line exits non-zero.
"""

import math
import os
import re
import subprocess
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")

# Bridge common mode, output reference and its source resistance: the bench fixture's
# (benches/fixture.spice: 1.2 V across two 1 kohm arms, VREF 0.9 V through 5 ohm)
VCM = 0.6
VREF = 0.9
RS_VREF = 5.0
MAX_MARGIN = 85.0  # the largest phase margin the two-pole model is given (degrees)
INJECT = 1e-8  # the op-amp decks' extra current into TA, then TB (A)
BIT_CODES = [256 + (1 << k) for k in range(8)]  # the DAC deck's words above 256


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """The last value printed under each of names, as 'name = number' lines.

    A line that starts with a wanted name and '=' but holds no number is garbled;
    a wanted name never printed is missing. Both raise BenchError."""
    found = {}
    for line in text.splitlines():
        head = line.split("=", 1)[0].strip()
        if head not in names or "=" not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"garbled line for {head}: {line.strip()!r}")
        found[head] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def dominant_pole(a0, a1k):
    """The pole that gives a one-pole gain of a1k at 1 kHz from a DC gain of a0."""
    if not (a0 > a1k > 0):
        raise BenchError(f"gain at 1 kHz {a1k} is not below the DC gain {a0}")
    return 1e3 / math.sqrt((a0 / a1k) ** 2 - 1.0)


def second_pole(a0, f1, margin_deg):
    """The second pole that gives the two-pole gain a0/((1+jf/f1)(1+jf/f2)) the phase
    margin margin_deg at its unity-gain frequency (bisection on log f2)."""
    if not (0 < margin_deg < 90):
        raise BenchError(f"phase margin {margin_deg} is outside 0-90 degrees")

    def margin(f2):
        lo, hi = f1, a0 * f1 * 10
        for _ in range(200):  # unity-gain frequency, by bisection on log f
            f = math.sqrt(lo * hi)
            gain = a0 / math.hypot(1, f / f1) / math.hypot(1, f / f2)
            lo, hi = (f, hi) if gain > 1 else (lo, f)
        return 180 - math.degrees(math.atan(f / f1) + math.atan(f / f2))

    lo, hi = f1, a0 * f1 * 1e4
    if not (margin(lo) < margin_deg < margin(hi)):
        raise BenchError(f"no second pole gives {margin_deg} degrees")
    for _ in range(200):
        f2 = math.sqrt(lo * hi)
        lo, hi = (f2, hi) if margin(f2) < margin_deg else (lo, f2)
    return math.sqrt(lo * hi)


def bit_weights(currents, word, k_ta, k_tb):
    """Input-referred weight of each trim bit (V), from the DAC's currents into TA and
    TB (A) at codes 0, 256 and 256 + 2^k, and the op-amp's balance sensitivity to
    current into TA and TB (V/A). Bit 8 is the step from 0 to 256."""
    ta = lambda code: currents[f"ita{word}_{code}"]
    tb = lambda code: currents[f"itb{word}_{code}"]
    weights = [k_ta * (ta(code) - ta(256)) + k_tb * (tb(code) - tb(256)) for code in BIT_CODES]
    weights.append(k_ta * (ta(256) - ta(0)) + k_tb * (tb(256) - tb(0)))
    return weights


def opamp_parameters(i, figures, limits):
    """The model's parameters of op-amp i from its deck's figures."""
    f1 = dominant_pole(figures["a0"], figures["a1k_gain"])
    # Two poles give at most 90 degrees; the op-amp's nulling zero can give more (A1 in
    # its loop has about 92 at tt), and there the model takes 85
    margin = min(180 + figures["phase_u_deg"], MAX_MARGIN)
    k_ta = (figures["vcal_ta"] - figures["vcal"]) / INJECT
    k_tb = (figures["vcal_tb"] - figures["vcal"]) / INJECT
    params = {
        f"a0_{i}": figures["a0"],
        f"f1_{i}_hz": f1,
        f"f2_{i}_hz": second_pole(figures["a0"], f1, margin),
        f"vlo_{i}": limits["vlo"],
        f"vhi_{i}": limits["vhi"],
        f"vtarget_{i}": figures["vtarget"],
        f"vcal_{i}": figures["vcal"],
        f"g1_{i}": figures["g1"],
        f"vnm_{i}": figures["vnorm"] - figures["vcal"],
    }
    return params, k_ta, k_tb


OPAMP_NAMES = ["vnorm", "vtarget", "ileak", "ta_v", "tb_v", "ib_v", "a0", "a1k_gain",
               "fu_hz", "phase_u_deg", "vcal", "vcal_ta", "vcal_tb", "residual_v", "g1"]
LIMIT_NAMES = ["vlo", "vhi"]
NETWORK_NAMES = ["r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm"]
DAC_NAMES = [f"{side}{word}_{code}" for word in (1, 2) for side in ("ita", "itb")
             for code in [0, 256] + BIT_CODES]
CORE_NAMES = ["trim1_code", "trim2_code", "offset_uv", "gain_db"]
MODEL_NAMES = ["trim1_code", "trim2_code", "cal_cycles", "sat", "offset_uv", "gain_db"]


def run(command, log, cwd):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if status != 0:
        raise BenchError(f"{' '.join(command)} exited {status}; see {log}")
    return text


def spice(rundir, name, body, header, netlist, params):
    """Run one deck of benches/model/ through the corner's header and the cells."""
    deck = os.path.join(rundir, name + ".sp")
    with open(deck, "w") as out:
        out.write(f"MASCAL model bench: {name}\n.include {header}\n.include {netlist}\n")
        for key, value in params.items():
            out.write(f".param {key}={value:.12g}\n")
        out.write(f".include {body}\n.end\n")
    text = run(["ngspice", "-b", deck], os.path.join(rundir, name + ".log"), rundir)
    errors = [line for line in text.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise BenchError(f"ngspice errors in {name}: {errors[0].strip()}")
    return text


def main():
    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: needs the sign-off environment ({error})", file=sys.stderr)
        return 2
    decks = os.path.join(root, "benches", "model")
    with open(os.path.join(rundir, ".spiceinit"), "w") as out:
        out.write("set num_threads=1\n")  # one thread a simulation

    try:
        common = {"vcm": VCM}
        a1 = parse_figures(spice(rundir, "opamp_a1", os.path.join(decks, "opamp_a1.spice"),
                                 header, netlist, common), OPAMP_NAMES)
        a2_text = spice(rundir, "opamp_a2", os.path.join(decks, "opamp_a2.spice"),
                        header, netlist, common)
        a2 = parse_figures(a2_text, OPAMP_NAMES)
        limits = parse_figures(a2_text, LIMIT_NAMES)
        network = parse_figures(spice(rundir, "network", os.path.join(decks, "network.spice"),
                                      header, netlist, common), NETWORK_NAMES)
        dac = parse_figures(spice(rundir, "trimdac", os.path.join(decks, "trimdac.spice"),
                                  header, netlist,
                                  {"ta1_v": a1["ta_v"], "tb1_v": a1["tb_v"], "ib1_v": a1["ib_v"],
                                   "ta2_v": a2["ta_v"], "tb2_v": a2["tb_v"], "ib2_v": a2["ib_v"]}),
                            DAC_NAMES)

        params = {"vdd_v": vdd, "temp_c": temp, "vcm_v": VCM, "vref_v": VREF,
                  "rs_vref_ohm": RS_VREF, "ileak1_a": a1["ileak"], "ileak2_a": a2["ileak"],
                  "vos_latch_v": 0.0}
        params.update(network)
        for i, figures in ((1, a1), (2, a2)):
            opamp, k_ta, k_tb = opamp_parameters(i, figures, limits)
            params.update(opamp)
            for k, weight in enumerate(bit_weights(dac, i, k_ta, k_tb)):
                params[f"wbit_{i}_{k}"] = weight
        param_file = os.path.join(rundir, "model_params.txt")
        with open(param_file, "w") as out:
            out.write(f"# Model parameters written by benches/model.py at corner "
                      f"{os.environ.get('SIGNOFF_CORNER', '?')} from the block decks in "
                      f"benches/model/ (generated)\n")
            for key, value in params.items():
                out.write(f"{key} = {value:.9g}\n")

        core = parse_figures(spice(rundir, "core", os.path.join(decks, "core.spice"),
                                   header, netlist, {}), CORE_NAMES)

        vvp = os.path.join(rundir, "mascal_model.vvp")
        run(["iverilog", "-g2012", "-o", vvp, "-c", os.path.join("model", "sources.f")],
            os.path.join(rundir, "iverilog.log"), root)
        model = parse_figures(run(["vvp", "-n", vvp, f"+params={param_file}", "+mode=channel"],
                                  os.path.join(rundir, "model.log"), rundir), MODEL_NAMES)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"model_gain_db = {model['gain_db']:.5f}")
    print(f"transistor_gain_db = {core['gain_db']:.5f}")
    print(f"gain_err_db = {abs(model['gain_db'] - core['gain_db']):.5f}")
    print(f"model_offset_uv = {model['offset_uv']:.3f}")
    print(f"transistor_offset_uv = {core['offset_uv']:.3f}")
    print(f"offset_err_uv = {abs(model['offset_uv'] - core['offset_uv']):.3f}")
    print(f"model_trim1_code = {model['trim1_code']:.0f}")
    print(f"model_trim2_code = {model['trim2_code']:.0f}")
    print(f"transistor_trim1_code = {core['trim1_code']:.0f}")
    print(f"transistor_trim2_code = {core['trim2_code']:.0f}")
    print(f"model_cal_cycles = {model['cal_cycles']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
