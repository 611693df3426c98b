# rajamp

rajamp is a duty-cycled, self-calibrating two-stage CMOS amplifier hard macro on SKY130 (sky130A). It is the general-purpose op amp of a low-power microcontroller, and it buffers ADC inputs and DAC outputs into 5 pF. The microcontroller powers it down between conversions, and it wakes and settles within 2 us. At power-on a successive-approximation search sets a 6-bit trim code that holds the offset within 1.5 mV, and the code is kept in an always-on register through power-down.

A PMOS input pair with an NMOS mirror load drives an NMOS common-source second stage. The Miller capacitor (cap_mim_m3_1, about 2 pF) is in series with a triode nfet_01v8_lvt whose gate comes from a replica of the second stage, so its resistance tracks 1/gm6 and the zero stays on the output pole: Rz = (Cc + C_II)/(Cc gm6), where C_II is the whole output-node capacitance. During the search the inputs are shorted to vcm, Mz is off, and the two stages act as an open-loop comparator whose output a kit NAND gate samples.

## Block diagram

```
            vdda                                                     vccd (always on)
             |                                                          |
  +----------+-----------+      vbp                                +----+-----------------+
  | rajamp_bias          |----------------------+                  | rajamp_cal (SV)      |
  | beta multiplier      |      vbn_trim        |                  | SAR, code register   |
  | start-up, replica    |------------+         |                  +--+-------+-------+---+
  +----------+-----------+  vrz, vg6r |         |              cmp_n ^   cal |  trim | done
             |                        v         v                    |       v       v
  inp ---+   |   +--------------+  +--------------+  +------------+  |   (to switches, DAC)
  inn -+ |   +-->| rajamp_      |  | rajamp_      |  | rajamp_    |  |
  vcm -+-+------>| switches     |->| stage1       |->| stage2     |--+-- out --> 5 pF
  pd, clk ------>| pd, cal, Rz  |  | PMOS pair,   |o1| CS, load,  |  |
                 | o1 clamp     |  | NMOS mirror  |  | Cc + Rz    |  +-- nand2 (kit cell, gated by cal)
                 +--------------+  +------+-------+  +------------+
                                          ^ a, o1
                                   +------+-------+
                                   | rajamp_      |
                                   | trimdac      |
                                   +--------------+
```

Each block is one hand-written SPICE subcircuit in `analog/`, except `analog/rajamp_trimdac.spice`, which `analog/gen_trimdac.py` writes. `analog/rajamp.spice` wires the blocks together with the sampling gate. The calibration logic is `rtl/rajamp_cal.sv`, and in ngspice it runs through d_cosim with Icarus (`benches/cal_logic.spice`).

| Block | Contents | Current at tt |
|---|---|---|
| rajamp_bias | Beta multiplier with a start-up branch, replica of one M6 finger (vg6r), stacked lvt diode for the Mz gate (vrz), trim reference summing a beta-multiplier and a VGS/R current | 10.7 uA core, 5.3 uA replica, 4.9 uA reference |
| rajamp_stage1 | pfet_01v8_lvt pair (8 fingers of 25/1.5 um a side) with its n-well on vdda, nfet_01v8 mirror, 15 uA tail | 15 uA |
| rajamp_stage2 | M6 (20 fingers of nfet_01v8 3.6/1 um), M7 (10 vbp units), Mz (nfet_01v8_lvt 24/0.5 um), Cc (32 x 32 um MIM) | 100 uA |
| rajamp_trimdac | 63 unit sinks (nfet_01v8 3/3 um) in binary groups, steered to a or o1 by their bits, and one centring unit on o1 in calibration | 2 uA |
| rajamp_switches | Power-down pulls, M7 supply header, lvt input and vcm gates, Mz gate switch, o1 clamp, local gates for pd, cal and clk | 0 |

## Results

Every figure below is from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, in one `signoff run signoff/rajamp.toml -j 8` of this revision, which ended in SIGNOFF OPEN (its table is build/signoff/rajamp/spec/values.csv). Offset figures are the worst of 10 fixed-seed mismatch samples at each corner, and the other figures are nominal.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DC open-loop gain (dB) | at least 65 | 72.4 | 71.7 | 73.0 |
| Unity-gain bandwidth (MHz) | at least 5 | 9.02 | 6.10 | 12.6 |
| Phase margin, unity-gain follower (deg) | at least 55 | 75.3 | 78.3 | 70.3 |
| Offset after calibration, worst sample (mV) | at most 1.5 | 0.360 | 0.338 | 0.375 |
| Offset before trim, worst sample (mV) | reported | 2.72 | 2.67 | 2.75 |
| Trim span, smaller side (mV) | at least 15 at slow | | 17.8 | |
| Wake to 0.1% of a 0.5 V step, codes 16 and 48 (us) | at most 2 | 0.677 | 0.872 | 0.531 |
| Bias start-up (us) | at most 2 | 0.695 | 0.871 | 0.555 |
| Calibration done after power-on (us) | at most 12 | 8.50 | 8.50 | 8.50 |
| Settled follower error at 0.9 V after calibration and step (mV) | at most 1.5 | 0.008 | 0.319 | 0.397 |
| Settled follower error at 0.4 V, foot of the step (mV) | at most 1.5 (own row) | 0.200 | 0.531 | 0.333 |
| Active supply current (uA) | at most 190 at tt | 145 | | |
| Power-down current at 70 C (nA) | at most 100 | 7.8 | 5.6 | 25.3 |
| Held register leakage at 70 C (nA) | reported | 0.87 | 0.60 | 3.34 |
| Offset after a search interrupted by power-down (mV) | at most 1.5 (own row) | 0.008 | 0.319 | 0.397 |
| Input noise at 1 kHz (nV/rtHz) | stretch, below 60 | 271 | 291 | 252 |
| PSRR at 1 kHz (dB) | stretch, at least 60 | 85.4 | 61.2 | 86.8 |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The calibration logic passes its Icarus testbench and reset test with no failure and no unknown output, and the stock OpenROAD flow routes it with no violation, 497.6 ns of setup slack and 0.138 ns of hold slack at the slow and fast corners with a 5% derate.

The follower was swept at code 32 from 0.1 V to 1.0 V at its input. Its error moves by less than 1.6 mV from its value at 0.9 V for inputs from 0.35 V at fast_hot and from 0.1 V at slow_cold, so the 0.4 V to 0.9 V step stays inside the input range at every corner.

The noise row is missed. The flicker noise of the NMOS mirror dominates, and the mirror's area is bounded by its pole. The held register's leakage comes from kit flip-flops and buffers that stand in for the synthesised register, because d_cosim models the logic without leakage.

![Power-up, calibration and a follower step at tt](doc/macro_tt.png)

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | analog | 1.62 to 1.98 V |
| vccd | supply | always on | logic, code register and sampling gate, same range |
| inp, inn | in | analog | inputs, 0 V to 0.9 V common mode |
| out | out | analog | output, 5 pF load, high impedance in power-down |
| vcm | in | analog | 0.9 V reference used during calibration |
| pd | in | vccd | power-down when high |
| clk | in | vccd | 1 MHz calibration clock |
| rst_n | in | vccd | chip reset, asserted low, starts a calibration when released |
| done | out | vccd | calibration complete |

In power-down the bias lines go to their off rails, M7's supply is switched off and o1 is pulled to vssa. pd high forces cal low at once and holds an unfinished search in its start state. Two clock edges after pd falls, an unfinished search starts again from 100000, and a finished one keeps its code. The search decides one bit a clock cycle. In calibration o1 is clamped to vg6r while clk is high, which clears the previous decision, and is free for the half cycle before each decision.

## Using the project

You need ngspice 45, Icarus Verilog, Yosys and OpenROAD on PATH, OpenROAD-flow-scripts in `$FLOW_HOME` and sky130A in `$PDK_ROOT`. You also need `signoff`, the sign-off command of this machine, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`. `make tools` checks that each of these is in place, and every target that simulates runs it first.

Set up the Python environment (numpy, scipy, control, matplotlib and pytest, pinned in `requirements.txt`) with:

```
make setup
```

Run the tests (build from source, pytest, the logic testbench, and `signoff run` on each configuration in `signoff/`) with:

```
make test
```

`make test` ends by printing the open items, so the verdict of the last sign-off run is the line just above the list, about fifteen lines from the end. The whole output of each run is kept in `build/NAME.signoff.log`, where NAME is the configuration's file name.

The sign-off runs, `make corners` and `make mc` start up to `JOBS` simulations at once, by default one for each core. On a shared machine you should set it, for example `make test JOBS=2`.

| Target | What it does | Results |
|---|---|---|
| `make tools` | checks ngspice, Icarus Verilog, Yosys, OpenROAD, signoff, `$PDK_ROOT` and `$FLOW_HOME` | |
| `make test` | the tests above | `build/signoff/NAME/` (report.json, spec/table.md), `build/NAME.signoff.log` |
| `make pytest` | the tests of the measurement code and of the make targets | |
| `make typ` | the macro bench at tt (power-up, calibration, then a follower step), then redraws the committed `doc/macro_tt.png` | `build/typ/spec/`, `doc/macro_tt.png` |
| `make corners` | every bench of `signoff/rajamp.toml` at tt, slow_cold and fast_hot, without mismatch | `build/corners/` |
| `make mc SEEDS=20` | the offset bench with 20 mismatch samples at each corner (SEEDS must be a whole number, 2 or more) | `build/mc/spec/` |
| `make wake CORNER=ss VDD=1.62 TEMP=0` | the wake bench at one process corner (tt, ss or ff), with the supply and temperature given | `build/wake/spec/` |
| `make cosim` | the compiled logic for d_cosim | `build/cosim/rajamp_cal.vvp` |
| `make logic-test` | the Icarus testbench of the calibration logic | `build/logic/rajamp_cal_tb.log` |
| `make layout`, `make model`, `make datasheet`, `make calsweep`, `make crossings` | not built yet, so they stop with an error | |

Each `spec/` folder holds `table.md` and `values.csv` of the rows judged in that run, and one folder for each run of a bench with its deck, log and waveforms. Note that `make typ` rewrites `doc/macro_tt.png`, so commit the picture with the change that moved it.

`make corners` judges every row at its own corners and fails only on a row missed there. Its tables are in `build/corners/rows/spec/`. The bench runs that no row asks for, such as the supply bench at slow_cold and fast_hot (where the active current is not bound), go through `build/corners/plain.toml`, a copy of the configuration without rows, so nothing is judged in them. `build/corners/values.csv` lists every figure that each bench printed at every corner (a figure printed more than once in a run is given as least..greatest), and `build/corners/*.log` holds the output of each `signoff sim`. Mismatch is left to `make mc`.

The benches are plain ngspice decks in `benches/`. They print their figures as `name = number`, and the measurement code in `measure/` reads the loop gain and the settling waveforms that they write. `signoff sim signoff/rajamp.toml BENCH --corner NAME` runs one bench while you work. Note that it judges every row of the bench at the corners that you give, including the rows that the specification holds at one corner (for example idd_active, bound at tt alone), so a miss there is not a failure against the specification.

CI runs `.ci/run`, which installs what it needs, runs `make setup` and `make test`, and passes with an empty HOME. On a clean clone on 8 cores it took 211 s, of which the sign-off run took about 3 minutes.

The design review of the plan is in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.rst`.

## Open items

`signoff/pending` lists what is not built or not met: the model and its agreement row, the layout of the amplifier core, the planted faults, the datasheet, the calibration sweep and the crossing runs, and the noise stretch row. Until the layout exists, every figure is from the schematic.
