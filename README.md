# HESCRO

HESCRO is a power-gated chaotic entropy-source macro in SKY130 for the security block of an
automotive microcontroller. A Chua oscillator runs around a buffered mid-rail: a cubic-like Chua
diode, a res_high_po coupling resistor, two MIM tank capacitors and a gyrator-C inductor. A
StrongARM comparator samples the small-capacitor node X against the mid-rail MID on every rising
edge of the 2 MHz clock, and a latch holds the raw bit on RAW. From the release of PD_N the core
reaches chaos in both scrolls within 2 us (at ss some releases near the shortest hold miss it). A
slow servo moves the Chua diode's reference (REF) until the mean of X sits on the mid-rail, so the
ones fraction does not follow the random offsets of the diode and of the inductor's transconductor.
Its capacitors return to the filtered mid-rail MIDG, so REF moves with MID when MID ends its
settling after an early release or follows the supply. A window comparator (refwatch) raises the
health test's REF alarm when the servo has run REF to the end of its range.

Every analog block is built from transistors of the kit, and the macro runs in ngspice at the
typical, slow and fast corners. The nonlinear-resistor core nrcore (bias, Chua diode and R) is drawn
in Magic by layout/nrcore.tcl and signed off alone, extracted, by signoff/nrcore.toml. With nrcore's
extracted netlist in place of its schematic, the core is not chaotic at tt, ss or ff: it stays in
one scroll for microseconds at a time. The chaos of the drawn macro is unmet at every corner, its
wake-up, judged by signoff/drawn.toml, is met at tt and ff for that bench's one release at the
typical draw, and unmet at ss; at tt some other releases and mismatch samples miss it. The macro's
figures come from nrcore's schematic. See the design notes, "Extracted core in the macro". A
SystemVerilog health test (rtl/health.sv) runs the repetition-count and adaptive-proportion tests on
RAW, a lag test that fails a core caught in a periodic orbit, and the REF alarm, and gates VALID. In
the macro's benches ngspice runs it through d_cosim and Icarus Verilog, and the stock OpenROAD flow
places and routes it on sky130hd. A numba model of the core (model/core.py), fitted to block runs at
each corner, gives the figures that need a million samples.

```
 PD_N, CLK -> pdctl --PD, HVY, HX--> every block
                 +------+  IB   +-------+             R (res_high_po)
 VDDA ---------->| bias |------>| diode |---- X -----/\/\/\----- V2 ----+
                 | Rb   |--+    +-------+     |                  |      |
                 +------+  | IB     |MID      C1                 C2   gyrator:
                           +----> ota_a, ota_b|                  |    ota_a (V2-MID) -> Y, Rz, CL
 VDDA/2 -> midbuf ---MID---> diode, ota_a, ota_b, strongarm     VSS   ota_b (MID-Y) -> V2
 CLK -> clkbuf -> CK -> strongarm (X against MID) -> SR latch -> RAW
```

## Results

Figures of the schematic netlists from one whole run of `signoff run signoff/hescro.toml` on a
clean clone (.ci/run). The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistance and
capacitance) and ff (1.98 V, 125 C, low resistance and capacitance). The rows marked extracted in
the specification are judged on nrcore's schematic in this table, and on its extracted netlist in
the second table.

| row | bench | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| wake-up (us) | wakeup | at most 2 | 0.93 | 0.97 | 0.89 | met, schematic |
| ones fraction, 64 samples | bits | 0.30 to 0.70 | 0.578 | 0.438 | 0.406 | met, schematic; with the extracted core not chaotic (pending) |
| scroll changes, 64 samples | bits | at least 64 at tt | 340 | | | met, schematic |
| dwell spread (dwell_cv) | bits | at least 0.3 | 0.424 | 0.513 | 0.522 | met, schematic |
| Ga R | diode_iv | -1.96 to -1.30 | -1.606 | -1.429 | -1.688 | met, schematic |
| Ga R at typical | diode_iv | -1.73 to -1.57 | -1.606 | | | met, schematic |
| diode centre, 3 sigma of 40 mismatch runs (mV) | diode_iv | at most 30 | 17.2 | | | met, schematic |
| active supply current (mA) | bits | at most 1.0 at tt | 0.313 | | | met, schematic |
| power-down supply current, worst of after power-up and after runs ending with RAW low and high (uA) | pd | at most 1 at ff | | | 0.933 | met, schematic |
| mid-rail buffer phase margin (deg) | midbuf | at least 55 | 73.3 | 82.3 | 70.6 | met, schematic |
| bias start-up (ns) | bias_start | at most 1000 | 80 | 109 | 68 | met, schematic |
| centroid of X, model against transistors (%) | model | at most 15 at tt | 0.4 | 6.8 | 3.7 | met, model and schematic |
| Lyapunov exponent (1/us), stretch | model | at least 0.01 | 21.2 | 16.7 | 28.5 | met, model |
| 0-1 test K, stretch | model | at least 0.9 | 0.999 | 0.999 | 0.998 | met, model |
| min-entropy per raw bit, stretch | model | at least 0.9 | 0.974 | 0.938 | 0.995 | met, model |
| health testbench failures | logic | 0 | 0 | | | met, model bits |
| samples before VALID | logic | at least 1024 | 1024 | | | met, model bits |
| unknown outputs after reset | logic_reset | 0 | 0 | | | met |
| routing violations | flow | 0 | 0 | | | met, stock flow |
| worst setup slack (ns) | flow | at least 0 | 142.1 | | | met, stock flow |
| worst hold slack (ns) | flow | at least 0 | 0.103 | | | met, stock flow |
| time above MID, own row | bits | 0.45 to 0.55 | 0.490 | 0.495 | 0.492 | met, schematic |
| X above MID at the CK edges less its time above MID, four release phases, own row | shorthold | within +-0.2 at ss | | -0.150 to -0.015 | | met, schematic |
| lag test's largest count of 1008, a million model bits, own row | model | at most 740 | 575 | 569 | 564 | met, model |
| outer swing (V), own row | bits | at least 0.17 | 0.295 | 0.189 | 0.426 | met, schematic |
| scroll changes, 64 samples, own row | bits | at least 64 | 340 | 232 | 430 | met, schematic |
| return from the large orbit (us), own row | orbit | at most 10 | 20 | 20 | 20 | missed, schematic: never returns in the 20 us run; pending |
| VALID during the 64 samples (V), own row | bits | within +-0.2 | 0 | 0 | 0 | met, schematic |
| HEALTH_FAIL during the 64 samples (V), own row | bits | within +-0.2 | 0 | 0 | 0 | met, schematic |
| REF alarm from the 16th sample on (V), own row | bits | within +-0.2 | 0.000 | 0.000 | 0.000 | met, schematic |
| REF alarm high after the release (us), own row | bits | at most 4 | 0.76 | 1.09 | 0.43 | met, schematic |
| wake-up, PD_N released 10 ns before a rising CLK edge (us), own row | shorthold | at most 2 | 0.45 | 0.71 | 0.41 | met, schematic |
| scroll changes after that release, own row | shorthold | at least 64 | 327 | 237 | 439 | met, schematic |
| dwell spread after that release, own row | shorthold | at least 0.3 | 0.581 | 0.471 | 0.533 | met, schematic |
| outer swing after that release (V), own row | shorthold | 0.17 to 0.6 | 0.296 | 0.189 | 0.426 | met, schematic |
| scroll changes after a 0.1 V supply step and back, own row | supply | at least 64 | 323 | 241 | 452 | met, schematic |
| dwell spread after that step, own row | supply | at least 0.3 | 0.500 | 0.469 | 0.527 | met, schematic |
| outer swing after that step (V), own row | supply | 0.17 to 0.6 | 0.296 | 0.189 | 0.426 | met, schematic |
| dwell spread after a supply ramp, own row | ramp | at least 0.3 | 0.892 | 0.431 | 0.602 | met, schematic |
| REF window, positive threshold (mV), own row | refwatch | 30 to 55 | 40.1 | 33.9 | 50.7 | met, schematic |
| REF window, negative threshold (mV), own row | refwatch | -55 to -30 | -40.2 | -33.9 | -50.8 | met, schematic |
| REF window, extra edges of OUT, own row | refwatch | 0 | 0 | 0 | 0 | met, schematic |
| REF window supply current, running (uA), own row | refwatch | at most 1 | 0.241 | 0.156 | 0.372 | met, schematic |
| REF window supply current, power-down (nA), own row | refwatch | at most 10 | 0.089 | 0.078 | 0.469 | met, schematic |
| REF window load on REF and on MIDG (fF), own row | refwatch | at most 50 | 43.4 | 45.4 | 41.7 | met, schematic |

nrcore drawn and extracted (capacitance only), from `signoff run signoff/nrcore.toml`: zero DRC
errors in the KLayout and Magic decks, LVS match, area 6542 um2.

| row | bench | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| Ga R, nrcore alone | nrcore_iv | -1.96 to -1.30 | -1.605 | -1.419 | -1.698 | met, extracted |
| Ga R at typical, nrcore alone | nrcore_iv | -1.73 to -1.57 | -1.605 | | | met, extracted |
| diode centre, 3 sigma of 40 mismatch runs (mV) | nrcore_iv | at most 30 | 16.4 | | | met, extracted |

The whole macro with nrcore's extracted netlist in place of its schematic (capacitance only, the
other blocks schematic), from `signoff run signoff/drawn.toml`:

| row | bench | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| wake-up, PD_N pulse 10 us after the first release (us) | wakeup | at most 2 | 1.30 | 7.93 | 0.93 | met at tt and ff for this release, extracted; unmet at ss, at tt for some other releases and over mismatch, and at ff over mismatch (pending) |

Ten mismatch seeds of the bits bench at each of tt, ss and ff give ones fractions from 0.36 to
0.67 (doc/bits_mismatch.rst). In the model bench a million samples of the model take 18 to 29 s
in that run, beside the other benches on the same cores.
The logic and flow rows run once, not at each corner. Every row or part that is not met or not built stands in `signoff/pending` with its reason.

![X against V2 at tt](doc/x_v2_tt.png)

## Commands

Run the whole macro at typical and draw X against V2 (doc/x_v2_tt.png):

```
make macro
```

Run the tests (pytest for the measurement code, then the whole sign-off of every configuration in
signoff/), as `.ci/run` does:

```
make test
```

.ci/run on a clean clone, which builds everything first and then runs the three configurations, took
26.8 minutes on 8 cores in the last run, with CI=true and an empty HOME: about 3 minutes for
signoff/drawn.toml, 23 for signoff/hescro.toml (17.5 of them its rows, 5.3 its planted faults) and 1
for signoff/nrcore.toml. Earlier clean-clone runs, before signoff/drawn.toml, took 19 to 38 minutes.
The three runs before the last, with the same benches, took 84.5, 95.8 and 99.8 minutes; in the
95.8-minute run the longest ngspice runs of signoff/hescro.toml's rows took 9 to 19 minutes each,
against at most 7 in the last run, and why they were slower was not found. While you work on one
bench, run it alone at one corner, for example `signoff sim signoff/hescro.toml bits --corner tt`,
with build/venv/bin first on PATH.

Records made outside CI, each with its generator:

| command | record |
|---|---|
| `make bits_mismatch` | bits and wakeup benches at tt, ss and ff over ten fixed mismatch seeds, doc/bits_mismatch.rst and doc/wakeup_mismatch_tt.rst, _ss.rst and _ff.rst |
| `make comparator_mismatch` | strongarm bench at tt over thirty fixed mismatch seeds, doc/comparator_mismatch.rst |
| `make refwatch_mismatch` | refwatch bench at tt over thirty fixed mismatch seeds, doc/refwatch_mismatch.rst |
| `make crossings` | block benches and the bits, shorthold and supply benches at the crossings of the ranges, doc/crossings.rst |
| `make phases` | shorthold bench at tt, ss and ff with PD_N released at six phases over the CLK period, doc/phases.rst |
| `make window` | chaotic window of the normalized core from the release, with the measured diode, gyrator and load on X, its band and margin in beta at the design point, and whether the large orbit coexists there, doc/window.png |
| `make layout` | nrcore's GDS in build/layout, drawn by Magic |

The bits_mismatch, crossings, phases and window records were made on the present design. Over the
ten seeds the core is chaotic on every seed at ff, on 9 at tt and on 6 at ss, where seed 2 at tt
and seeds 1, 2, 3 and 8 at ss end in the large periodic orbit, while every ones fraction stays
within 0.36 to 0.67; these misses are listed in the record and in `signoff/pending`. make window
exits with an error because the orbit's seed point holds no orbit at ff, after it has drawn
doc/window.png.

## Tools

The project needs these tools on PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| xschem | netlists the leaf cells |
| magic | draws nrcore with the kit's device generators |
| ngspice | simulates the benches |
| python3 | measurement code and the model, in a virtual environment built from requirements.txt |
| iverilog, vvp | the health test's testbenches, and its d_cosim run in the macro |
| yosys, openroad | the stock OpenROAD flow of the health test, from `$FLOW_HOME` |

The sky130A kit must lie under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, so the
macro is not signed off. In the clean-clone .ci/run, signoff/nrcore.toml ends in `SIGNOFF PASS` and
signoff/hescro.toml in `SIGNOFF OPEN`, because the own row orbit_return is missed at every corner
and stands in `signoff/pending` as hescro:spec:orbit_return: a core started on the large periodic
orbit never comes back to the double scroll (design notes, "Large orbit beside the double scroll").
signoff/drawn.toml ends in `SIGNOFF OPEN`, because the drawn macro's wake-up at ss is missed and
stands in `signoff/pending` as drawn:spec:wakeup_drawn_ss. The other rows of `signoff/pending` have
keys with no colon. They are the project's own open items, which no check of the three
configurations judges (the extracted core, with which the macro is not chaotic, the drawn macro's
wake-up over mismatch and at ff with 1.62 V, the servo's capture range, four block budgets, the
diode's outer slope, the MIM's share of X, the beta margin at ff, chaos over mismatch and wake-up
over mismatch at ss, a crossing that runs in the large orbit, the comparator's power-down state and
the wake-up's spread over release timing at ss), and the datasheet lists them as known limitations.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) and xschemrc |
| spice/ | upper levels: gyrator, nrcore, core and the top level hescro |
| layout/ | the Magic Tcl script that draws nrcore, and the script for its picture |
| sweeps/ | configurations of the records made outside CI |
| benches/ | ngspice testbenches |
| model/ | measurement code for the bench results, and the model of the core |
| rtl/ | the health test in SystemVerilog |
| tb/ | the health test's testbenches |
| flow/ | the health test's constraints and its script for the stock OpenROAD flow |
| tests/ | pytest tests of the measurement code |
| signoff/ | the configurations (hescro; nrcore of kind analog; drawn, the macro with nrcore extracted), the copy of the locked limits and the pending list |
| doc/ | datasheet, design notes, design review and plots |
