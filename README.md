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
| comparator_core | `spice/comparator_core.spice` | input transistor on T, CUR-weighted mirror, alternately starved chain of INV-coded length, latch |
| buffer_chain | `spice/buffer_chain.spice` | DEL-coded fine delay |
| decision_ff | `spice/decision_ff.spice` | decision flip-flop |
| sar_logic | `rtl/sar_logic.sv` | control, synthesized onto sg13g2_stdcell |

The datasheets of the blocks are in `doc/` (`dac.rst`, `comparator.rst`,
`logic.rst`).

## 2 Results

All figures are from simulation of the schematics (sg13_lv devices, estimated
wire loads, the control as the kit's transistor cells); none is from an
extracted layout or from the model, neither of which exists yet. Each names
the `signoff sim signoff/doudel.toml BENCH --corner X` run that made it.
Rows not met or without a figure stand in `signoff/pending` with the reason.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typ, function: code error of a 10 kHz sine at -0.5 dBFS | 3 LSB | 0.50 LSB | no figure (run stops) | 0.81 LSB | sine |
| static_code_error: 8 DC inputs | 3 LSB | 0.96 LSB | no figure (run stops) | not finished | static |
| first_conversion: first code after PD against steady state | 2 LSB | 0 LSB | 1 LSB | 0 LSB | wake |
| first_done_complete (project row): premature DONE pulses | 0 | 0 | 0 | 0 | wake |
| power at 100 kS/s (logic 1.03, analog 1.04, VREF 0.45 uW at typ) | 5 uW at typ | 2.53 uW | | (4.74 uW) | sine |
| powerdown_current, clock running | 500 nA at fast | (30.1 nA) | | 759 nA, not met | powerdown |
| trip_error after trim | 1.5 mV | 0.54 mV | 0.77 mV | 0.46 mV | trim |
| trip_error_mismatch, worst of 5 samples | 1.5 mV | 0.93 mV | 0.85 mV | 1.32 mV | trim --samples 5 |
| untrimmed trip error, middle code (reported) | | 17.3 mV | 83.7 mV | 41.3 mV | trim |
| noise_stretch, .noise estimate (stretch) | 0.3 LSB | 0.44 LSB | 0.42 LSB | 0.49 LSB | noise |
| sampling_settling (project row) | 0.125 LSB | 0.0007 LSB | 0.0006 LSB | 0.004 LSB | settle |
| sndr, dnl, missing_codes, model_agreement | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | rtl, flow |

The typical and fast sine and static figures are from runs whose bench
printed every figure and then stopped on a fault of its own last lines (a
loop variable that overwrote the trim code), fixed afterwards; the trim
figures at each corner are from `signoff sim ... trim --corner X`, which runs
the nominal search and the five mismatch samples. Figures in brackets are at corners where the specification sets no
limit. The slow sine and static runs stop with "timestep too small" on the
VREF node (design failures, entry 10); the slow wake run stopped once on PD
and went through when repeated with abstol 1e-10.

## 3 Use

The project needs ngspice, Yosys (with read_slang built in), Icarus Verilog,
tclsh with tcltest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff`
command, which judges every figure against the specification.

| Command | What it does |
|---|---|
| `make` | builds the logic and the DAC netlist, then runs the main job: one sine run of the transistor converter at the typical corner, with its codes, code error and power |
| `make test` | what CI runs: builds everything from source, runs the tcltest and Icarus tests, then `signoff run signoff/doudel.toml` whole |
| `make hold settle weights charge alternate extremes` | recorded block runs outside CI |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints before the run.

## 4 CPU time

Design review R8 asks for the whole sign-off run within 200 core-minutes.
The measured cost is far above it. One conversion of the transistor
converter at the typical corner took 490 s of ngspice analysis (the typical
sine run, 10 conversions, printed `analysis_s_per_conversion = 489.8`; the
fast one 493.7). A trim search takes 120 to 220 s of CPU.

| Bench | Runs a corner | Corners | Samples | CPU a run (measured or estimated) | Core-minutes |
|---|---|---|---|---|---|
| sine | trim search + 10 conversions | 3 | - | about 85 min (typ, from 490 s a conversion) | about 255 |
| static | trim search + 8 conversions | 3 | - | about 70 min (estimated from the sine) | about 210 |
| wake | trim search + 6 conversions and three 20 us power-downs | 3 | - | 76 min at typ, 79 min at fast (ngspice analysis 4551 and 4759 s) | about 240 |
| trim | trim search and trip bisection | 3 | 1 + 5 | 3 to 5 min | about 75 |
| powerdown, noise, settle | one deck each | 3 | - | under 2 min | about 10 |
| fault outer_nmos_phase | settle rerun | 3 | - | under 2 min | about 5 |
| Total | | | | | about 800 |

The figures a run are CPU times of runs made while other runs shared the
machine; the slow corner is slower (its runs stopped before their end, see
`signoff/pending`, key cpu_budget). With 8 cores the whole run takes at
least about 95 minutes of wall time, and longer because one sine run alone
takes 85 minutes or more.
