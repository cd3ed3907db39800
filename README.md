<!-- ========================================================================== -->
<!-- README.md -- doudel, 10-bit SAR ADC hard macro                            -->
<!-- ========================================================================== -->

# doudel

doudel is a 10-bit, 100 kS/s successive-approximation ADC hard macro on IHP
SG13G2 for microcontrollers that duty-cycle their sensing. It draws under 5 uW
in conversion. Its comparator is a voltage-controlled delay line that draws
current only while its chain switches, so there is no standing bias to wait
for, and the first conversion after power-down is valid.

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
`logic.rst`).

## 2 Results

The figures below are from `signoff run signoff/doudel.toml`, run whole by
`.ci/run` in a clean clone of commit 771575f (2026-12-24 23:46 to 2026-12-25
00:52 UTC), on the schematics: sg13_lv and sg13_hv devices with junction
areas, estimated wire loads outside the comparator core, the control as its
synthesized cell netlist co-simulated in Icarus with the kit's Liberty
delays, and its boundary cells at transistor level. The comparator core is
drawn and extracted (`signoff/comparator_core.toml`), but the converter
still runs its schematic, which carries no wire loads because LVS refuses
them (`signoff/pending`, key drawn_comparator_core). None of the figures is
from the model, which does not exist yet. That run ended in SIGNOFF FAIL: at
typ the sine run, the wake run and one of the five trim samples stopped with
"timestep too small" (design failures, entry 24), so the rows marked below
have no figure at typ. A bench at one corner is repeated by
`signoff sim signoff/doudel.toml BENCH --corner X`.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typ, function: code error of a 10 kHz sine at -0.5 dBFS | 3 LSB | run stopped | 1.24 LSB | 0.72 LSB | sine |
| static_code_error: 8 DC inputs | 3 LSB | 0.46 LSB | 0.00 LSB | 0.62 LSB | static |
| first_conversion: first code after PD against steady state | 2 LSB | run stopped | 0 LSB | 2 LSB | wake |
| first_done_complete (project row): premature DONE pulses | 0 | run stopped | 0 | 0 | wake |
| power at 100 kS/s | 5 uW at typ | run stopped | | | sine |
| powerdown_current, clock running | 500 nA at fast | | | 750.7 nA, not met | powerdown |
| trip_error after trim | 1.5 mV | 0.93 mV | 0.23 mV | 0.38 mV | trim |
| trip_error_mismatch, 5 samples at typ | 1.5 mV | 0.008 to 1.242 mV, sample 3 stopped | | | trim |
| untrimmed trip error, middle code (reported) | | 43.4 mV | 46.2 mV | 71.0 mV | trim |
| noise_stretch, .noise estimate (stretch) | 0.3 LSB | 0.589 LSB | bench stopped | 0.569 LSB | noise |
| sampling_settling (project row) | 0.125 LSB | 0.0006 LSB | 0.0005 LSB | 0.004 LSB | settle |
| sndr, dnl, missing_codes, model_agreement | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | rtl, flow |

The trim codes (CUR, INV, DEL) were 3, 3, 2 at typ, 5, 3, 2 at slow and
7, 3, 1 at fast, and CUR ran from 3 to 5 and DEL from 1 to 3 over the four
samples at typ that finished. The planted sampling-switch fault was caught.
The drawn core's configuration passed DRC, LVS and extraction, and its
planted layout fault was caught. Its delay at the middle code is inside its
row at every corner (1130, 1275 and 1175 ns), but the fastest code is too
slow for the trim to reach half a period on the extracted core (525, 743 and
430 ns against at most 346 ns), which stands in `signoff/pending`.

The wrong decisions of the earlier fast runs were a numerical flip of the
decision flip-flop, mended by a tighter chgtol in the converter decks
(design failures, entry 18). The input stage was re-sized for gate current
and noise, and `make hold` now gives 0.067 LSB at fast (comparator
datasheet, section 4).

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
| `make -j5 crossings` | each block's shortest bench at the crossed corners of `recorded/crossings.toml` (slow and hot, fast and hot at 1.08 V, slow devices with fast passives, fast devices with slow passives), logs in `build/crossings/` (recorded, outside CI) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints before the run.

## 4 CPU time

The control's 1430 kit transistors made 86 % of every Newton iteration of the
first converter decks, so in the sine, static and wake benches the control
runs as its cell netlist in Icarus through d_cosim (logic datasheet, section
9). The table below is taken from the earlier CI run (2026-12-24, 18:00 to
18:50 UTC, first input stage), with every bench
sharing the machine's 8 cores; each figure is ngspice's analysis time, summed
over the runs of the bench.

| Bench | Runs at each corner | Corners | Samples | CPU at typ | CPU at slow | CPU at fast | Core-minutes |
|---|---|---|---|---|---|---|---|
| sine | trim search, 10 conversions; at typ also the control's transistor run | 3 | - | 1499 s (the control's run stopped; 1140 s when repeated outside signoff) | 1386 s | 1494 s | 92 |
| static | trim search, 8 conversions | 3 | - | 1281 s | 1152 s | 1293 s | 62 |
| wake | trim search, 6 conversions after three 20 us power-downs | 3 | - | 1360 s | 493 s (stopped) | 1311 s | 53 |
| trim | trim search and two trip bisections | 3 | 1 + 5 at typ | 617 s, samples 637 to 641 s | 567 s | 576 s | 83 |
| noise | trim search, two slope launches, .noise decks | 3 | - | 355 s | 269 s (stopped) | 354 s | 16 |
| powerdown, settle | one deck each | 3 | - | 116 s | 116 s | 152 s | 6 |
| fault outer_nmos_phase | settle, each corner | 3 | - | | | | 4 |
| Total | | | | | | | about 317 |

One trim search took 206 to 272 s (the benches' `search_cpu_s`), and one
co-simulated conversion 100 to 115 s of analysis (`analysis_s_per_conversion`
of the sine bench), against the 4 minutes and 75 s aimed at; both were
measured with all 8 cores busy. The whole spec group of `signoff run` took
2522 s of wall time and the fault 116 s; with the control's power run, which
stopped in this run, the typical sine bench grows by about 19 minutes and
the whole run stays under 60 minutes. The 240 core-minutes aimed at are not
met (`signoff/pending`, key cpu_budget).

The CI run of section 2 is not a clean timing. Its spec group took 3757 s of
wall time, over the 60 minutes allowed, but four more ngspice runs outside
CI shared the 8 cores for about 26 minutes of it, and one co-simulated
conversion took 238 to 245 s of analysis under that load. Its table was not
compiled.
