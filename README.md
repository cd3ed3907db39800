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

RESULTS_TABLE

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

CPU_TABLE
