#!/usr/bin/env python3
"""Model bench: block runs, fit and the model's figures"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import core, estimators, fit, waveform

ROOT = Path.cwd()

# sampling of the bits bench: release at 10.1 us, 64 samples at 2 MHz from 12.25 us
PERIOD = 0.5e-6
FIRST_SAMPLE = 12.25e-6
LAST_SAMPLE = FIRST_SAMPLE + 64 * PERIOD
BAND = 200e6

# model records, in tau0, mean periods or samples. The step is halved until the centroid moves by
# no more than STEP_TOLERANCE_PCT at half the step; x beyond DIVERGED (Vk) is a diverged run.
STEP = 0.08
STEP_HALVINGS = 3
STEP_TOLERANCE_PCT = 2.0
DIVERGED = 50.0
SETTLE = 3000.0
CENTROID_INTERVAL = 0.1
CENTROID_POINTS = 1_000_000
ROSENSTEIN_POINTS = 20_000
TEST01_POINTS = 1_000_000
BITS = 1_000_000
# the million bits come from eight trajectories side by side, which the processor overlaps
LANES = 8
OFFSET_POINTS = 20_000
SEED = 20250

# comparator ramp: -16 mV to +16 mV and back, 8 us each way
RAMP_MV = 16.0
RAMPS = ((1.1e-6, 9.1e-6), (9.6e-6, 17.6e-6))

FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|failed!")

RAMP_DECK = """
* supplies and power-down released
vdut vdda 0 {vdd}
vaux vaux 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* clock through 1 kOhm and a two-inverter buffer
vclk clksrc 0 pulse(0 {vdd} 98n 2n 2n 248n 500n)
rclk clksrc clkin 1k
xb1n ckb clkin 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p ckb clkin vaux vaux sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n ck ckb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p ck ckb vaux vaux sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MID from the bias (inside nrcore, diode held off) and the mid-rail buffer
xnr vaux 0 pd pdb vaux 0 mid mid mid vbn vbp nrcore
xmid vaux 0 pd pdb vbp mid midbuf

* X against a quiet, buffered copy of MID
rq mid midlow 100k
cq midlow 0 10p
eq midq 0 midlow 0 1

* slow ramp up and down
vdif srcp midq pwl(0 -{low} 1.1u -{low} 9.1u {low} 9.6u {low} 17.6u -{low} 18u -{low})
rinp srcp inp 5k
cinp inp 0 0.3p

* comparator and the health test flop's input
xdut vdda 0 ck inp mid raw strongarm
xln rawb raw 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp rawb raw vaux vaux sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
craw raw 0 20f

* reltol as in the strongarm bench, for the first nanosecond of each decision
.options reltol=1e-4

.control
set num_threads=1
save v(raw) v(ck) v(srcp) v(midq)
tran 0.2n 18u
let diff = v(srcp) - v(midq)
wrdata ramp.txt v(raw) v(ck) diff
.endc
.end
""".replace("{low}", f"{RAMP_MV * 1e-3:g}")

X_LOAD_DECK = """
* supplies and power-down released, CK held
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vck ck 0 0

* every block on X as in the core, with the park switches open
xnr vdda 0 pd pdb pd pdb x v2 refq vbn vbp nrcore
xmid vdda 0 pd pdb vbp mid midbuf
eyq yq 0 mid 0 1
xpark vdda 0 pd pdb pd pdb x vbp v2 yq mid park
xservo vdda 0 pd pdb pd pdb vbn x midg refq servo
xsa vdda 0 ck x mid raw strongarm

* the diode's reference on REF, on the servo's CS to MIDG behind the gyrator's filter, held on MIDG
* at DC by a 1 H inductor as in the xcap bench
xf1 mid f1 0 sky130_fd_pr__res_high_po w=1 l=2.7
xf2 f1 f2 0 sky130_fd_pr__res_high_po w=1 l=2.7
xf3 f2 f3 0 sky130_fd_pr__res_high_po w=1 l=2.7
xf4 f3 midg 0 sky130_fd_pr__res_high_po w=1 l=2.7
xcf midg 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1
lrefq refq midg 1
xc1 x 0 sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l} mf=1

* X held on MID with 1 V of AC and V2 on MID; R's current is taken out again
ex xdc 0 mid 0 1
vx x xdc dc 0 ac 1
ev2 v2dc 0 mid 0 1
vv2 v2 v2dc dc 0

* the comparator resetting, then deciding
.control
set num_threads=1
ac dec 10 1meg 200meg
let load_re = -real(i(vx) + i(vv2))
let load_im = -imag(i(vx) + i(vv2))
wrdata x_low.txt load_re load_im
alter vck dc={vdd_value}
ac dec 10 1meg 200meg
let load_re = -real(i(vx) + i(vv2))
let load_im = -imag(i(vx) + i(vv2))
wrdata x_high.txt load_re load_im
.endc
.end
"""

MACRO_DECK = """
.include {root}/spice/core.spice
.include {root}/spice/gyrator.spice
.include hescro.spice

* supplies, up in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PD_N released at 10.1 us, CLK at 2 MHz, both through 1 kOhm with 2 ns edges
vpdn pdn_src 0 pwl(0 0 10.1u 0 10.102u {vdd})
rpdn pdn_src pd_n 1k
vclk clk_src 0 pulse(0 {vddd} 1250n 2n 2n 248n 500n)
rclk clk_src clk 1k

* macro and its load
xdut vdda vddd 0 clk pd_n raw health_fail valid hescro
craw raw 0 20f
cvalid valid 0 5f
chf health_fail 0 5f

.control
set num_threads=1
save v(xdut.x) v(xdut.mid)
tran 1n 44.3u
linearize v(xdut.x) v(xdut.mid)
wrdata macro.txt v(xdut.x) v(xdut.mid)
.endc
.end
"""


def simulate(name, title, body, environment):
    """Write the deck into its own folder, run ngspice there and fail on any error."""
    folder = waveform.run_folder() / name
    folder.mkdir(exist_ok=True)
    header, netlist = environment
    (folder / "run.sp").write_text(f"{title}\n\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")
    print(f"running {name}", flush=True)
    started = time.time()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    problem = FAILED.search(text)
    if done.returncode != 0 or problem:
        reason = problem.group(0) if problem else f"exit {done.returncode}"
        raise SystemExit(f"{name}: ngspice failed ({reason}), see {folder / 'run.log'}")
    print(f"  {name} done in {time.time() - started:.0f} s", flush=True)
    return folder


def from_bench(path, first="", last="", control=None):
    """A bench deck without its title and with the upper levels by absolute path.

    first goes at the head of its .control block and last at its end; control replaces the block.
    A sweep after the bench's own ones may start far from where they ended, and then needed gmin
    stepping at nearly every point, so the model's own sweeps go first.
    """
    lines = (ROOT / path).read_text().splitlines()[1:]
    body = "\n".join(lines).replace(".include ../spice/", f".include {ROOT}/spice/")
    if ".control\n" not in body or ".endc" not in body:
        raise SystemExit(f"{path} has no .control block")
    head, rest = body.split(".control\n", 1)
    block, tail = rest.split(".endc", 1)
    if control is not None:
        block = "set num_threads=1\n" + control
    return f"{head}.control\n{first}{block}{last}.endc{tail}"


def local_top_level(folder):
    """Copy spice/hescro.spice into folder with each d_cosim file linked there.

    ngspice neither expands $ROOT nor keeps the case of a sim_args path, so the copy names a link
    in the run folder.
    """
    text = (ROOT / "spice" / "hescro.spice").read_text()

    def link(match):
        target = ROOT / match.group(2)
        if not target.is_file():
            raise SystemExit(f"{target} is missing; build it (make {match.group(2)})")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{match.group(1)}./{place.name}"'

    text = re.sub(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)"', link, text)
    if "$ROOT" in text:
        raise SystemExit("spice/hescro.spice names $ROOT outside a d_cosim sim_args")
    (folder / "hescro.spice").write_text(text)


def block_runs(environment, vdd):
    """Diode I-V, X's load, OTA curves, gyrator, comparator ramp and the whole macro at this corner."""
    folders = {}
    # X from VDDA/2 out to each rail in 3 mV steps, because above MID the sweep needs gmin stepping
    # at many points
    wide = "".join(f"dc vx {vdd / 2:g} {end:g} {step:g}\nlet idiode_w = i(vx) + i(vr)\nlet offset_w = v(x) - v(mid)\n"
                   f"wrdata diode_{name}.txt idiode_w offset_w\n"
                   for name, end, step in (("high", vdd, 3e-3), ("low", 0.0, -3e-3)))
    folders["diode_iv"] = simulate("diode_iv", "HESCRO model: diode I-V", from_bench("benches/diode_iv.sp", first=wide),
                                   environment)
    c1_w, c1_l = fit.c1_size(ROOT)
    load_deck = X_LOAD_DECK.replace("{c1_w}", f"{c1_w:g}").replace("{c1_l}", f"{c1_l:g}")
    folders["x_load"] = simulate("x_load", "HESCRO model: load on X", load_deck.replace("{vdd_value}", f"{vdd:g}"),
                                 environment)
    sweeps = "dc vin -0.3 0.3 3m\nwrdata ota.txt i(vout)\n"
    folders["ota"] = simulate("ota", "HESCRO model: OTA transfer curves", from_bench("benches/ota.sp", control=sweeps),
                              environment)
    tank_extra = ('let c2_pf = c2 * 1e12\necho "c2_pf = $&c2_pf"\nlet admit_re = real(admit)\n'
                  "let admit_im = imag(admit)\nwrdata gyrator_y.txt admit_re admit_im\n")
    folders["gyrator"] = simulate("gyrator", "HESCRO model: gyrator", from_bench("benches/gyrator.sp", last=tank_extra),
                                  environment)
    folders["ramp"] = simulate("ramp", "HESCRO model: comparator ramp", RAMP_DECK, environment)
    macro = waveform.run_folder() / "macro"
    macro.mkdir(exist_ok=True)
    local_top_level(macro)
    folders["macro"] = simulate("macro", "HESCRO model: whole macro", MACRO_DECK.replace("{root}", str(ROOT)),
                                environment)
    return folders


def load_on_x(folder, diode_fit):
    """C1 and the diode's lag from the two AC runs at X, the comparator resetting and deciding."""
    fits = []
    for name in ("x_low.txt", "x_high.txt"):
        g0, lag, capacitance, residual = fit.x_load(*fit.admittance(folder / name))
        if residual > 0.1:
            raise SystemExit(f"{name}: one pole and a capacitor leave {residual:.0%} of the admittance unfitted")
        if abs(g0 * diode_fit["r_ohm"] - diode_fit["ga_r"]) > 0.1 * abs(diode_fit["ga_r"]):
            raise SystemExit(f"{name}: Ga R of the AC fit ({g0 * diode_fit['r_ohm']:.3f}) disagrees with the I-V's")
        fits.append((lag, capacitance, residual))
    lag, capacitance, residual = np.mean(fits, axis=0)
    return {"lag_s": lag, "c1_f": capacitance, "residual": residual}


def centroid(state, step, vector, model_curves, threshold, tau0):
    """Spectral centroid of the model's x in Hz (nan if it diverges), and the state after it."""
    x_fine, _, state = core.sample(state, step, CENTROID_INTERVAL, CENTROID_POINTS, vector, *model_curves.arguments(),
                                   threshold)
    x_fine = x_fine[:, 0]
    if not np.all(np.isfinite(x_fine)) or np.max(np.abs(x_fine)) > DIVERGED:
        return np.nan, state
    return estimators.spectral_centroid(x_fine, CENTROID_INTERVAL * tau0, BAND), state


def settle(diode, tank, load, model_curves, vector, threshold, knee, tau0, step):
    """Settle the model from a start as after release, set g_p R at its spiral, take its centroid.

    Returns the vector, the state, the centroid at step and at half of it, the spiral and the
    rounds it took, or None when the model diverges or the two centroids differ by more than
    STEP_TOLERANCE_PCT.
    """
    vector = vector.copy()
    start = fit.release_state(knee, np.random.default_rng(SEED))
    with np.errstate(all="ignore"):
        _, _, state = core.sample(start, step, SETTLE, 1, vector, *model_curves.arguments(), threshold)
        if not np.all(np.isfinite(state)):
            return None
        try:
            vector[core.GP], spiral, rounds = fit.settle_shunt_loss(diode, tank, load, model_curves, state, step)
        except ValueError:
            return None
        _, _, state = core.sample(state, step, SETTLE, 1, vector, *model_curves.arguments(), threshold)
        f_model, state = centroid(state, step, vector, model_curves, threshold, tau0)
        f_half, _ = centroid(state, step / 2, vector, model_curves, threshold, tau0)
    if not np.isfinite(f_model) or not np.isfinite(f_half) or abs(f_half - f_model) > STEP_TOLERANCE_PCT / 100 * f_half:
        return None
    return vector, state, f_model, f_half, spiral, rounds


def figures(folders, vdd, step=STEP):
    """Fit the model to the block runs, integrate it and measure it against the transistors."""

    # fit the blocks
    diode = fit.diode(folders["diode_iv"])
    columns = waveform.read(folders["diode_iv"] / "diode_iv.txt", ["idiode", "offset"])
    ga_r_line, _ = fit.centre_slope(columns["offset"], columns["idiode"], diode["r_ohm"])
    if abs(ga_r_line - diode["ga_r"]) > 0.05 * abs(diode["ga_r"]):
        raise SystemExit(f"Ga R of the I-V table ({ga_r_line:.3f}) disagrees with the deck's ({diode['ga_r']:.3f})")
    load = load_on_x(folders["x_load"], diode)
    tank = fit.gyrator(folders["gyrator"], ROOT, diode["r_ohm"])
    ramp = waveform.read(folders["ramp"] / "ramp.txt", ["raw", "ck", "diff"])
    comparator_v = fit.comparator_offset(ramp, vdd, RAMPS)
    vector, tau0, knee, offset_a_v = fit.parameters(diode, tank, load)
    threshold = fit.bit_threshold(comparator_v, offset_a_v, knee)
    ota_fit = fit.otas(folders["ota"], ROOT, knee, diode["r_ohm"])
    model_curves = fit.curves(diode, ota_fit)

    # centroid of the transistors' X
    macro = waveform.read(folders["macro"] / "macro.txt", ["x", "mid"])
    x_macro, interval = fit.macro_x(macro, FIRST_SAMPLE, LAST_SAMPLE)
    f_transistor = estimators.spectral_centroid(x_macro, interval, BAND)

    # settle the model, with shorter steps until the centroid holds at half the step
    print("integrating the model", flush=True)
    for _ in range(STEP_HALVINGS + 1):
        settled = settle(diode, tank, load, model_curves, vector, threshold, knee, tau0, step)
        if settled is not None:
            break
        step /= 2
        print(f"  the step is too long; trying {step:g} tau0", flush=True)
    else:
        raise SystemExit(f"the model diverges or its centroid moves by more than {STEP_TOLERANCE_PCT}% at every step tried")
    vector, state, f_model, f_half, spiral, rounds = settled
    mean_period = 1.0 / (f_model * tau0)

    # the model's X beside the transistors', for the datasheet's plot
    trace, _, state = core.sample(state, step, interval / tau0, len(x_macro), vector, *model_curves.arguments(), threshold)
    time_grid = np.arange(len(x_macro)) * interval
    np.savetxt(waveform.run_folder() / "compare.txt", np.column_stack([time_grid, x_macro, time_grid, trace[:, 0] * knee]))

    # Rosenstein on ten points a mean period
    interval = mean_period / 10
    x_short, _, state = core.sample(state, step, interval, ROSENSTEIN_POINTS, vector, *model_curves.arguments(), threshold)
    x_short = x_short[:, 0]
    slope, _ = estimators.rosenstein(x_short, dimension=5, delay=3, theiler=10, horizon=20, fit=slice(0, 11))
    lyapunov_per_us = slope / (interval * tau0) * 1e-6

    # 0-1 test on four points a mean period
    x_coarse, _, state = core.sample(state, step, mean_period / 4, TEST01_POINTS, vector, *model_curves.arguments(),
                                     threshold)
    x_coarse = x_coarse[:, 0]
    k01 = estimators.test01(x_coarse, trials=24, seed=SEED)

    # a million raw bits at 2 MHz from lanes started apart
    rng = np.random.default_rng(SEED + 1)
    starts = np.column_stack([fit.release_state(knee, rng) for _ in range(LANES)])
    _, _, lanes = core.sample(starts, step, SETTLE, 1, vector, *model_curves.arguments(), threshold)
    started = time.time()
    x_bits, bits, _ = core.sample(lanes, step, PERIOD / tau0, BITS // LANES, vector, *model_curves.arguments(), threshold)
    model_seconds = time.time() - started
    if not np.all(np.isfinite(x_bits)) or np.max(np.abs(x_bits)) > DIVERGED:
        raise SystemExit("the model diverged")
    # the health test's lag test on each lane's own sequence, before the lanes are interleaved
    lag_peak = max(estimators.lag_peak(bits[:, lane]) for lane in range(bits.shape[1]))
    x_bits, bits = x_bits.ravel(), bits.ravel()
    h_mcv = estimators.mcv_min_entropy(bits)

    # ones fraction against the comparator's and ota_a's offsets
    ones = {}
    for shift_mv in (-15, -5, 5, 15):
        level = fit.bit_threshold(comparator_v + shift_mv * 1e-3, offset_a_v, knee)
        ones[f"ones_at_comparator_{'m' if shift_mv < 0 else 'p'}{abs(shift_mv)}mv"] = float(np.mean(x_bits > level))
    shifts_mv = (-5, 5)
    offsets_v = [offset_a_v + mv * 1e-3 for mv in shifts_mv]
    fractions = fit.ones_against_offset_a(diode, tank, load, model_curves, vector[core.GP], comparator_v, offsets_v,
                                          OFFSET_POINTS, PERIOD, step)
    for shift_mv, fraction in zip(shifts_mv, fractions):
        ones[f"ones_at_ota_a_{'m' if shift_mv < 0 else 'p'}{abs(shift_mv)}mv"] = fraction

    found = {
        "alpha": vector[core.ALPHA],
        "beta": vector[core.BETA],
        "gamma": vector[core.GAMMA],
        "g_p_r_30mhz": tank["g_p_r"],
        "g_p_r": vector[core.GP],
        "spiral_mhz": spiral * 1e-6,
        "spiral_rounds": rounds,
        "ga_r": diode["ga_r"],
        "knee_mv": knee * 1e3,
        "r_ohm": diode["r_ohm"],
        "c1_pf": load["c1_f"] * 1e12,
        "diode_lag_ns": load["lag_s"] * 1e9,
        "x_fit_residual": load["residual"],
        "c2_pf": tank["c2_f"] * 1e12,
        "gm_a_us": ota_fit["gm_a"] * 1e6,
        "gm_b_us": ota_fit["gm_b"] * 1e6,
        "l_uh": tank["l_uh"],
        "tau0_ns": tau0 * 1e9,
        "offset_mv": comparator_v * 1e3,
        "ota_a_offset_mv": offset_a_v * 1e3,
        "f_transistor_mhz": f_transistor * 1e-6,
        "f_model_mhz": f_model * 1e-6,
        "f_model_half_step_mhz": f_half * 1e-6,
        "centroid_err_pct": 100 * abs(f_model - f_transistor) / f_transistor,
        "lyapunov_per_us": lyapunov_per_us,
        "k01": k01,
        "ones_fraction": float(np.mean(bits)),
        "h_mcv": h_mcv,
        "lag_peak": lag_peak,
        **ones,
        "model_step": step,
        "model_seconds": model_seconds,
    }
    return found


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folders = block_runs((os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]), vdd)
    for name, value in figures(folders, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
