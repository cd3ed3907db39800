<!-- ========================================================================== -->
<!-- README.md -- doudel, 10-bit SAR ADC hard macro                            -->
<!-- ========================================================================== -->

# doudel

doudel is a 10-bit, 100 kS/s successive-approximation ADC hard macro on IHP
SG13G2 for microcontrollers that duty-cycle their sensing. It draws under 5 uW
in conversion at the typical corner. Its comparator is a voltage-controlled
delay line that draws current only while its chain switches, so there is no
standing bias to wait for, and the first conversion after power-down is
valid.

The input is sampled onto the top plate T of a split capacitor DAC. The
comparator turns T into a delay and a flip-flop decides whether the delay is
shorter than half a clock period. A conversion takes 12 cycles of a 1.2 MHz
clock. The circuit follows Design techniques for sub-microwatt analog sensor
interfaces in advanced CMOS technologies (doctoral thesis), sections 3.3 to
3.4.

## 1 Block diagram

The blocks and their connections are shown below.

```
 VREF ─────────────┬─────────────────────────────────────────────┐
                   │                                             │
 VIN ─ sample_switch ─┬─ T ─ comparator_core ─ buffer_chain ─ decision_ff ─ DEC
       (SMP)          │     (CUR, INV, LAUNCH)   (DEL)          (DCLK)      │
                  dac_array ─ X                                            │
                      │ B[9:0]                                             │
                  dac_driver (on VREF) ◄── DAC[9:0] ─┐                     │
                                                     │                     │
 CLK, PD ──────────────────────────────────────► sar_logic ◄───────────────┘
                                                     └──► DATA[9:0], DONE
```

| Block | File | Contents |
|---|---|---|
| sample_switch | `spice/sample_switch.spice` | two CMOS transmission gates in series, middle nodes clamped in hold, X reset |
| dac_array | `spice/dac_array.spice` (from `spice/dac_array.tcl`) | two 5-bit arrays of unit cap_cmim and a bridge |
| dac_driver | `spice/dac_driver.spice` | one inverter on VREF for each bottom plate |
| comparator_core | `spice/comparator_core.spice`, drawn by `layout/comparator_core.tcl` | PMOS follower on T driving a thick-oxide transconductor, CUR-weighted mirror, alternately starved chain of INV-coded length, latch |
| buffer_chain | `spice/buffer_chain.spice` | DEL-coded fine delay |
| decision_ff | `spice/decision_ff.spice` | decision flip-flop |
| sar_logic | `rtl/sar_logic.sv`, `cosim/` | control, synthesized onto sg13g2_stdcell; in the converter benches its cell netlist runs in Icarus through d_cosim |

The datasheets of the blocks are in `doc/` (`dac.rst`, `comparator.rst`,
`logic.rst`), with the block runs at the crossed corners in `crossings.rst`,
the design failures in `failures.rst` and the review's status in
`design_review.rst`.

## 2 Results

The figures below are from `signoff run signoff/doudel.toml`, run whole by
`.ci/run` in a clean clone of commit 31bfba1 (2026-12-25, 14:25 to 15:38
UTC), on the schematics: sg13_lv and sg13_hv devices with junction areas,
estimated wire loads outside the comparator core, the control as its
synthesized cell netlist co-simulated in Icarus with the kit's Liberty
delays, and its boundary cells at transistor level. The comparator core is
drawn and extracted (`signoff/comparator_core.toml`), but the converter
still runs its schematic, which carries no wire loads because LVS refuses
them (`signoff/pending`, key drawn_comparator_core). None of the figures is
from the model, which does not exist yet. Every run of that configuration
finished, and its result was SIGNOFF OPEN, with every failed row in
`signoff/pending`. A bench at one corner is repeated by
`signoff sim signoff/doudel.toml BENCH --corner X`.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typ, function: code error of a 10 kHz sine at -0.5 dBFS | 3 LSB | 0.69 LSB | 1.24 LSB | 1.32 LSB | sine |
| static_code_error: 8 DC inputs | 3 LSB | 0.58 LSB | 0.00 LSB | 0.62 LSB | static |
| first_conversion: first code after PD against steady state | 2 LSB | 0 LSB | 0 LSB | 0 LSB | wake |
| first_done_complete (project row): premature DONE pulses | 0 | 0 | 0 | 0 | wake |
| power at 100 kS/s | 5 uW at typ | 2.83 uW | | | sine |
| powerdown_current, clock running | 500 nA at fast | | | 768.1 nA, not met | powerdown |
| trip_error after trim | 1.5 mV | 0.85 mV | 0.77 mV | 1.16 mV | trim |
| trip_error_mismatch, 5 samples at typ | 1.5 mV | 0.07 to 0.77 mV | | | trim |
| untrimmed trip error, middle code (reported) | | 46.2 mV | 49.9 mV | 74.3 mV | trim |
| noise_stretch, .noise estimate (stretch) | 0.3 LSB | 0.589 LSB | 0.647 LSB | 0.568 LSB | noise |
| sampling_settling (project row) | 0.125 LSB | 0.0006 LSB | 0.0005 LSB | 0.004 LSB | settle |
| sndr, dnl, missing_codes, model_agreement | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | rtl, flow |

On the drawn comparator core, extracted, static_code_error fails at typ and
slow and trip_error fails at every corner, because no trim code decides 1 at
0.5 V. The figures in the table are the schematic core's.

The power at typ is 2.83 uW: the analog supply 1.28 uW, VREF 0.46 uW and
the control's transistor netlist 1.09 uW, run on the CLK, PD and DEC of the
same conversions, in place of the boundary cells (0.12 uW in the converter
deck) that stand in for its gates. Of the 768.1 nA of power-down current at
fast, the control's kit cells draw 640.7 nA, the analog supply 123.3 nA and
VREF 4.1 nA. The trim codes (CUR, INV, DEL) were 3, 3, 1 at typ, 5, 3, 1 at
slow and 7, 3, 0 at fast, and CUR ran from 2 to 5 and DEL from 0 to 3 over
the five samples at typ, on the schematic core; they do not hold for the
drawn core. The planted sampling-switch fault was caught.

In the same CI run the drawn core's configuration failed, because its delay
decks still ran at ngspice's chgtol and stopped with "timestep too small"
(design failures, entry 30). With chgtol set in those decks (commit
1457f03), `signoff run signoff/comparator_core.toml`, run in its worktree
at 15:38 UTC, passed DRC, LVS,
extraction and its planted layout fault, and gave core delays at the
middle code of 1129.5, 1274.6 and 1174.8 ns at typ, slow and fast, inside
their row. The fastest code is too slow for the trim to reach half a period
on the extracted core (524.0, 741.8 and 429.8 ns against at most 346 ns),
which stands in `signoff/pending`.

The runs that stopped with "timestep too small" in earlier CI runs were
Newton iterations left at nan, from which ngspice starts every shorter try;
the converter, trim and core decks set chgtol to 0.1 fC, so that the
truncation error watches the comparator's few-fF nodes (design failures,
entry 25). The buffer pairs are starved inverters with a thick-oxide gate
load, because thin-oxide loads leaked in power-down (entry 26). A switched
supply for the control met the power-down row in a first cut (235.2 nA at
fast, `signoff sim`), but its release bench and the isolation in every
converter deck made the whole CI run too long, so it is not in the netlist
(entry 23). The input stage was re-sized for gate current and noise, and
`make hold` gives 0.067 LSB at fast (comparator datasheet, section 4).

## 3 Use

The project needs ngspice with its XSPICE code models and d_cosim, Yosys
(with read_slang built in), Icarus Verilog with its ngspice library
(ivlng), tclsh with tcltest, Magic (for the drawn comparator core), the IHP
SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, which judges every
figure against the specification. `make picture` also needs the klayout
Python module of `$PYTHON_EXE`.

| Command | What it does |
|---|---|
| `make` | builds the logic, its co-simulation images and the DAC netlist, then runs the main job: one sine run of the converter at the typical corner, with its codes, code error and power |
| `make test` | what CI runs: builds everything from source, runs the tcltest and Icarus tests, then `signoff run` whole on `signoff/doudel.toml` and on the drawn core's `signoff/comparator_core.toml` |
| `make layout` | draws the comparator core in Magic from `layout/comparator_core.tcl` into `build/layout/` and prints its layout figures (part of `make build`) |
| `make picture` | renders `doc/comparator_core.png` from the drawn core |
| `make cosim-check` | the co-simulated control against its transistor netlist, at typ and slow (recorded, outside CI) |
| `make hold settle weights charge alternate extremes` | recorded block runs outside CI |
| `make -j5 crossings` | each block's shortest bench at the crossed corners of `recorded/crossings.toml` (slow and hot, fast and hot at 1.08 V, slow devices with fast passives, fast devices with slow passives), logs in `build/crossings/` (recorded, outside CI; figures in `doc/crossings.rst`) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints before the run.

## 4 CPU time

The control's 1430 kit transistors made 86 % of every Newton iteration of the
first converter decks, so in the sine, static and wake benches the control
runs as its cell netlist in Icarus through d_cosim (logic datasheet, section
9). The table below is taken from the CI run of section 2, with every bench
sharing the machine's 8 cores and, for part of it, a build of another
branch with one lowest-priority run of the core's configuration; each figure is
ngspice's analysis time, summed over the runs of the bench.

| Bench | Runs at each corner | Corners | Samples | CPU at typ | CPU at slow | CPU at fast | Core-minutes |
|---|---|---|---|---|---|---|---|
| sine | trim search, 10 conversions; at typ also the control's transistor run (1260 s) | 3 | - | 3785 s | 2673 s | 2358 s | 147 |
| static | trim search, 8 conversions | 3 | - | 2243 s | 2341 s | 2123 s | 112 |
| wake | trim search, 6 conversions after three 20 us power-downs | 3 | - | 2271 s | 2316 s | 1913 s | 108 |
| trim | trim search and two trip bisections; in a sample only the trimmed one | 3 | 1 + 5 at typ | 1247 s, samples 614 to 844 s | 1248 s | 1185 s | 124 |
| noise | trim search, two slope launches, .noise decks | 3 | - | 522 s | 556 s | 477 s | 26 |
| powerdown, settle | one deck each | 3 | - | 110 s | 107 s | 136 s | 6 |
| Total | | | | | | | about 523 |

The trim search bisects each field from its fastest code to one past its
slowest and asks neither end ahead, so a search runs 11 trial decks, and a
trial whose level lies above one at which the same code decided 1 is
answered without a run. In the CI run one search took 355 to 541 s and one
co-simulated conversion 172 to 196 s of analysis (`search_cpu_s` and
`analysis_s_per_conversion` of the benches), against the 4 minutes and 75 s
aimed at. The spec group of `signoff run` took 4142 s of wall time and the
fault 93 s, and the whole `.ci/run` 72.6 minutes, over the 60 minutes
allowed. A conversion took 143 to 158 s in the CI run of f497ed5, before
the buffer pairs took their thick-oxide loads; the cause of the rise was
not measured.

Half of a converter deck's time goes to steps at its 1 ns limit and most of
the rest to the few nanoseconds after each clock edge (design failures,
entry 29). reltol 1e-3 with chgtol at 0.01 fC cut a conversion by about a
quarter with the same codes at every corner, but stopped the typical sine
run in a clean-clone CI run, and longer steps or the trapezoidal rule gave
wrong codes, so the decks keep their tolerances. Neither the 240
core-minutes aimed at nor the 60 minutes are met (`signoff/pending`, key
cpu_budget). A later clean-clone run of `.ci/run` of the same benches
(commit a214b67, 2026-12-25 15:42 to 16:47 UTC, nothing else running) gave
the same figures with about 447 core-minutes, 149 to 174 s a conversion,
361 to 463 s a search and 64.6 minutes in all, so the analysis times of
one run are good to about 15 %.
