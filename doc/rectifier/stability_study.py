"""Figures of the loop bench for the note Stability of the rectifier, read from signoff sim runs of
the bench. Runs no simulation. From the project root:

    signoff sim signoff/rectifier.toml loop -j 6 --out build/sim_loop_ext
    python3 doc/rectifier/stability_study.py table build/sim_loop_ext

    signoff sim signoff/rectifier.toml loop --corner tt --at temp=27,-40 --at vdd=1.2 --at small=0 \
        --at hold=1 --out build/sim_hold
    python3 doc/rectifier/stability_study.py overshoot build/sim_loop_ext/spec/loop/tt_temp_27_vdd_1.2 \
        build/sim_hold/spec/loop/tt_hold_1.0_small_0.0_temp_27.0_vdd_1.2

    python3 doc/rectifier/stability_study.py poles build/sim_loop_ext/spec/loop/tt_temp_-40_vdd_1.2 0
    python3 doc/rectifier/stability_study.py peak build/sim_miller
    python3 doc/rectifier/stability_study.py step build/sim_loop_ext/spec/loop/ss_temp_-40_vdd_1.2

table prints the least margins of each run with their points. step is the one command that runs a
simulation: the second view of a run's least phase margin point. It starts a transient with the
closed loop (VIN on 1 F, as in the run) from the state of the run's sweep at that point's input,
steps the source behind the 1 F by -1.25 uV after 5 us (-0.05 nA into R_in of 25 kohm), at 100
times the sign-off's tolerances, runs again from the same state without the step, and sets
the ringing of the difference of the two outputs against a second-order
loop with the point's phase margin and unity-gain frequency. The state of the sweep holds every node (.ic)
for the first solution, because an operating point solved at the hand-over does not hold still in a
transient: from the one the bench found at -0.64 nA, ss, -40 C, 1.2 V, G2 fell by 28 mV in 300 us with no step at all. poles fits a rational function to
1 + T of one bias point (by number, rest is 0) from 1 Hz to 100 MHz, by the AAA algorithm to a
relative error of 1e-4, and prints its zeros in the right half plane, which are the closed-loop
poles that grow; the closed loop there is unstable, so no step response can show them. peak prints
the greatest |T| over the sweep at every point of every run whose loop gain is below 1 at the bottom
of the sweep, where the bench prints no margins: below 1 everywhere, such a loop cannot encircle -1. overshoot prints, at each bias point,
the phase margin, the step overshoot that a second-order loop with that margin would show, and the
overshoot of the closed loop T_held / (1 + T), where T is the return ratio of the cell and T_held
that with the gate of MN2C held (the bench's held view). The output follows the input through the
main path alone, because the path through VBA starts at G1 and not at the input, so T_held stands
for the forward path.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import scipy.linalg

from raigm import loop, ringing, spice

LINE = re.compile(r"^(?:loop|Miller loop|loop with the gate of MN2C held) at (?P<point>[^:]+): (?P<rest>.*)$")
FIGURES = re.compile(r"gain (?P<gain>\S+) dB, unity (?P<unity>\S+) Hz, phase margin (?P<pm>\S+) degrees, "
                     r"gain margin (?P<gm>\S+) dB (?:or more )?.*?(?:at (?P<gm_hz>\S+) Hz)?, "
                     r"(?P<closed>closed loop stable|(?P<pairs>\d+) closed-loop pole pairs)")


def read(log):
    """Per point: a dict of figures, or the words of a point that has none."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        figures = FIGURES.search(match["rest"])
        if figures:
            found[match["point"]] = {key: figures[key] for key in ("gain", "unity", "pm", "gm", "gm_hz")} | {
                "pairs": int(figures["pairs"] or 0)}
        else:
            found[match["point"]] = match["rest"]
    if not found:
        raise SystemExit(f"{log}: no point lines")
    return found


def table(folder):
    runs = sorted(Path(folder, "spec", "loop").glob("*/command.log"))
    if not runs:
        raise SystemExit(f"no loop runs under {folder}")
    print("| corner | load | least phase margin (point, unity Hz) | least gain margin (point, Hz) "
          "| unstable points | not measured |")
    print("|---|---|---|---|---|---|")
    for log in runs:
        name = log.parent.name
        load = "10 pF" if "small_1" in name else "source"
        corner = re.sub(r"_(small|hold|miller)_1(\.0)?", "", name).replace("_small_0.0", "")
        corner = corner.replace("_temp_", ", ").replace("_vdd_", " C, ") + " V"
        points = read(log)
        good = {point: f for point, f in points.items() if isinstance(f, dict)}
        bad = [f"{point} ({text.split(',')[0]})" for point, text in points.items() if not isinstance(text, dict)]
        if not good:
            print(f"| {corner} | {load} | none | none | | {'; '.join(bad)} |")
            continue
        pm = min(good.items(), key=lambda item: float(item[1]["pm"]))
        gm = min(good.items(), key=lambda item: float(item[1]["gm"]))
        unstable = ", ".join(point for point, f in good.items() if f["pairs"]) or "none"
        print(f"| {corner} | {load} | {float(pm[1]['pm']):.1f} ({pm[0]}, {float(pm[1]['unity']):.3g}) "
              f"| {float(gm[1]['gm']):.1f} ({gm[0]}, {gm[1]['gm_hz']}) | {unstable} | {'; '.join(bad) or 'none'} |")


def ratio(run, number):
    points = Path(run, "points")
    return loop.return_ratio(*(loop.read_run(points / f"point{number}_{name}.txt") for name in loop.RUNS))


def second_order_overshoot(phase_margin):
    """Step overshoot in percent of a loop of an integrator and one pole with this phase margin."""
    def margin(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    if phase_margin >= margin(0.9999):
        return 0.0
    low, high = 1e-6, 0.9999
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < phase_margin else (low, middle)
    zeta = (low + high) / 2
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def step_overshoot(freq, response, unity_hz):
    """Overshoot in percent of the step response of a stable closed loop given over a frequency sweep:
    s(t) = (2 / pi) times the integral of Re H(w) sin(w t) / w, on a linear grid up to 100 times the
    unity-gain frequency, over 20 periods of it."""
    omega = np.linspace(0, 2 * np.pi * 100 * unity_hz, 200001)[1:]
    real = np.interp(np.log(omega / 2 / np.pi), np.log(freq), response.real)
    step = omega[1] - omega[0]
    times = np.linspace(0, 20 / unity_hz, 800)
    levels = np.array([2 / np.pi * np.sum(real * np.sin(omega * t) / omega) * step for t in times])
    final = response[0].real
    return 100 * (levels.max() - final) / final


def overshoot(main_run, held_run):
    print("| point | phase margin | second-order overshoot | overshoot of T_held / (1 + T) |")
    print("|---|---|---|---|")
    for number, (name, _) in enumerate(loop.POINTS):
        try:
            freq, full = ratio(main_run, number)
            freq_held, held = ratio(held_run, number)
            margins = loop.margins(freq, full)
        except loop.LoopError as error:
            print(f"| {name} | {error} | | |")
            continue
        if len(freq) != len(freq_held) or np.any(freq != freq_held):
            raise SystemExit("the two runs are not at the same frequencies")
        if margins.unstable_pairs or margins.phase_margin_deg <= 0:
            print(f"| {name} | {margins.phase_margin_deg:.1f} | closed loop unstable | |")
            continue
        print(f"| {name} | {margins.phase_margin_deg:.1f} | {second_order_overshoot(margins.phase_margin_deg):.1f}% "
              f"| {step_overshoot(freq, held / (1 + full), margins.unity_hz):.1f}% |")


def aaa(points, values, tolerance=1e-4, most=30):
    """Support points, values and weights of the barycentric rational fit of values at points."""
    rest = list(range(len(points)))
    support, known, columns = [], [], np.zeros((len(points), 0), complex)
    fitted = np.full(len(points), values.mean())
    for _ in range(most):
        pick = int(np.argmax(np.abs(values - fitted)))
        support.append(points[pick])
        known.append(values[pick])
        rest.remove(pick)
        with np.errstate(divide="ignore", invalid="ignore"):
            columns = np.column_stack([columns, 1 / (points - points[pick])])
        loewner = values[rest, None] * columns[rest] - columns[rest] * np.array(known)[None, :]
        weights = np.linalg.svd(loewner, full_matrices=False)[2][-1].conj()
        fitted = values.copy()
        fitted[rest] = (columns[rest] @ (weights * np.array(known))) / (columns[rest] @ weights)
        if np.max(np.abs(values - fitted)) <= tolerance * np.max(np.abs(values)):
            return np.array(support), np.array(known), weights
    raise SystemExit(f"no rational fit within {tolerance:g} in {most} terms")


def fit_zeros(support, known, weights):
    size = len(support) + 1
    pencil = np.zeros((size, size), complex)
    pencil[0, 1:], pencil[1:, 0], pencil[1:, 1:] = weights * known, 1, np.diag(support)
    scale = np.eye(size)
    scale[0, 0] = 0
    found = scipy.linalg.eigvals(pencil, scale)
    return found[np.isfinite(found)]


def poles(run, number):
    freq, full = ratio(run, number)
    chosen = (freq >= 1) & (freq <= 1e8)
    support, known, weights = aaa(2j * np.pi * freq[chosen], 1 + full[chosen])
    # Zeros within 100 rad/s of the origin come in pairs with poles of the fit and are not the loop's
    growing = sorted((zero for zero in fit_zeros(support, known, weights) if zero.real > 0 and abs(zero) > 100),
                     key=lambda zero: -zero.real)
    print(f"{len(support)} terms; closed-loop poles in the right half plane: "
          + (", ".join(f"{zero.real:.3g} {zero.imag:+.3g}j /s" for zero in growing) or "none"))


def peak(folder):
    greatest = 0.0
    for log in sorted(Path(folder, "spec", "loop").glob("*/command.log")):
        for number, (name, _) in enumerate(loop.POINTS):
            text = read(log).get(name)
            if isinstance(text, str) and text.startswith("not regulating, the loop gain is"):
                greatest = max(greatest, float(np.abs(ratio(log.parent, number)[1]).max()))
    print(f"greatest |T| where the loop gain is below 1 at the bottom of the sweep: {greatest:.3f}")


STEP_AT = 5e-6  # s
STEP = -1.25e-6  # V behind the 1 F at VIN: -0.05 nA into R_in of 25 kohm
STEP_END = 305e-6  # s
FIT_PERIODS = (3, 4, 6, 8, 10)


def step(run):
    """Second view of the least phase margin point of a loop bench run (its folder)."""
    run = Path(run)
    lines = read(run / "command.log")
    least = re.search(r"^least phase margin at (.+), least gain margin at", (run / "command.log").read_text(), re.M)
    if not least or not isinstance(lines.get(least[1]), dict):
        raise SystemExit(f"{run}: no least phase margin point")
    name = least[1]
    found = re.search(r"([-+][\d.e+-]+) nA$", name)
    fixed = dict(loop.POINTS)
    idc = fixed[name] if name in fixed else float(found[1]) * 1e-9
    vdd = float(re.search(r"vdd_([\d.]+)", run.name)[1])
    sweep = loop.Ramp({leg: (knots, loop.read_raw(run / "sweep" / f"{leg}.raw")) for leg, knots in loop.LEGS.items()
                       if (run / "sweep" / f"{leg}.raw").is_file()})
    state = sweep.state(idc)
    initial = [f".ic v({node})={volts:.10g}" for node, volts in state.items() if node not in loop.FIXED_NETS]
    deck = "\n".join(["rectifier loop step", f".include {run / 'header.spice'}", f".include {run / 'closed.spice'}",
                      f".include {Path.cwd() / loop.PARAMS}", ".option rshunt=1e15 klu",
                      "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Ibias IBIAS 0 {ibias}", "Vout IOUT 0 {vdd/2}",
                      "Cvin VIN SOURCE 1", f"Vsource SOURCE 0 PWL(0 0 {STEP_AT:g} 0 {STEP_AT + 10e-9:g} {STEP:g})",
                      f"Iin 0 VIN DC {idc:g}", ".option reltol=1e-6 vntol=1e-10 abstol=1e-18",
                      "Xdut VDD VSS VIN IBIAS IOUT rectifier", *initial,
                      ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.05u {STEP_END:g} 0 0.05u",
                      "wrdata step.txt i(vout)", "alter @vsource[pwl] = [ 0 0 1 0 ]",
                      f"tran 0.05u {STEP_END:g} 0 0.05u", "wrdata still.txt i(vout)", ".endc", ".end", ""])
    spice.run(deck, run / "step", spiceinit=False)
    # The state of the sweep is not quite a solution of the transient at rest either, so the run
    # without the step, from the same state, is taken away
    time, output = ringing.read_step(run / "step" / "step.txt")
    still_time, still = ringing.read_step(run / "step" / "still.txt")
    response = output - np.interp(time, still_time, still)
    point = lines[name]
    model_hz, model_damping = ringing.second_order(float(point["pm"]), float(point["unity"]))
    print(f"point {name} of {run.name}: phase margin {float(point['pm']):.2f} degrees, unity {float(point['unity']):.4g} Hz")
    print(f"second-order loop: ringing {model_hz:.4g} Hz, damping {model_damping:.3f}")
    # The fit's answer moves with its window, so every window is printed
    for periods in FIT_PERIODS:
        hertz, damping = ringing.ringing(time, response, STEP_AT, periods)
        print(f"step of {STEP * 1e6:g} uV behind the 1 F, fit over {periods} periods: ringing {hertz:.4g} Hz "
              f"({hertz / model_hz:.2f} of the second-order loop's), damping {damping:.3f} "
              f"({damping - model_damping:+.3f})")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "table":
        table(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "step":
        step(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "peak":
        peak(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "poles":
        poles(sys.argv[2], int(sys.argv[3]))
    elif len(sys.argv) == 4 and sys.argv[1] == "overshoot":
        overshoot(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(__doc__)
