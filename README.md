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
`.ci/run` in a clean clone (2026-12-24, 18:00 to 18:50 UTC), on the schematics: sg13_lv devices
with junction areas, estimated wire loads, the control as its synthesized
cell netlist co-simulated in Icarus with the kit's Liberty delays, and its
boundary cells at transistor level. None is from an extracted layout or from
the model, neither of which exists yet. A bench at one corner is repeated by
`signoff sim signoff/doudel.toml BENCH --corner X`. Rows not met or without a
figure stand in `signoff/pending` with the reason.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typ, function: code error of a 10 kHz sine at -0.5 dBFS | 3 LSB | 0.48 LSB | 1.31 LSB | 9.98 LSB, not met | sine |
| static_code_error: 8 DC inputs | 3 LSB | 0.73 LSB | 0.00 LSB | 166.3 LSB, not met | static |
| first_conversion: first code after PD against steady state | 2 LSB | 0 LSB | run stopped | 5 LSB, not met | wake |
| first_done_complete (project row): premature DONE pulses | 0 | 0 | run stopped | 0 | wake |
| power at 100 kS/s | 5 uW at typ | see below | | | sine |
| powerdown_current, clock running | 500 nA at fast | | | 740.8 nA, not met | powerdown |
| trip_error after trim | 1.5 mV | 0.85 mV | 0.07 mV | 0.85 mV | trim |
| trip_error_mismatch, worst of 5 samples at typ | 1.5 mV | 0.54 mV | | | trim |
| untrimmed trip error, middle code (reported) | | 17.6 mV | 84.1 mV | 42.0 mV | trim |
| noise_stretch, .noise estimate (stretch) | 0.3 LSB | 0.645 LSB | bench stopped | 0.721 LSB | noise |
| sampling_settling (project row) | 0.125 LSB | 0.0007 LSB | 0.0006 LSB | 0.004 LSB | settle |
| sndr, dnl, missing_codes, model_agreement | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | rtl, flow |

The trim codes (CUR, INV, DEL) were 15, 5, 1 at typ, 15, 2, 0 at slow and
10, 7, 1 at fast; over the five samples at typ CUR ran from 2 to 15, INV
from 3 to 5 and DEL from 2 to 4.
The power row has no figure from this run: the sine bench's transistor run
of the control stopped at its first time point, because its replayed CLK
jumped to the supply at time 0. With that fixed, the same run's waveform
replayed outside signoff gave 1.088 uW for the control, so with the
analog supply (1.084 uW) and VREF (0.464 uW) of the CI run the converter
draws 2.64 uW at typ. At fast one sine sample and one static input read a
decision wrong with T far above the trip point, and the wake bench reads
5 LSB at 0.97 V (design failures, entry 18). The slow wake run stopped with
"timestep too small". These rows stand in `signoff/pending`. The planted
fault (outer_nmos_phase) was caught at typ and fast; at slow the faulted
deck's operating point failed, so signoff did not count it as caught, and
the settle bench now starts from gmin stepping (it then reads 395 LSB with
the fault and 0.0006 LSB without, at slow).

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
9). The table below is taken from the CI run of section 2, with every bench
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
