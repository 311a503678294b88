# orx8

orx8 is the receive slice of an optical module's line-side receiver die. It takes photodiode
current and delivers a 16-bit word at 500 MHz from 8 Gb/s NRZ, on ASAP7 low-threshold FinFETs
at 0.7 V. The front end is an inverter TIA, a single-to-differential stage and an inverter
limiting amplifier with an analog offset loop. Four StrongARM samplers run at half rate from a
quadrature ring DCO. An Alexander phase detector in transistors switches the DCO's
proportional loads directly, and the integral path runs through a digital loop filter in the
logic to the DCO's coarse and fine banks. A retimer, a transistor 1:2 demux and a divider bring the
samples to 2 GHz for the logic.

Every block is a hand-written SPICE subcircuit in `analog/`, simulated in ngspice with
estimated wire loads. Nothing analog is laid out. The logic (`rtl/`, SystemVerilog) trains the
DCO against the 125 MHz reference and runs the integral path. The Python model (`model/`) takes
its parameters from block simulations at each corner, and the logic closes its loops around it
in cocotb on Icarus. The transistor lane starts from the lock state that the logic found on the
model.

```
 photodiode    bump+trace      pad/ESD
 i_pd ─┬─20Ω──[RLGC ladder]──┬──► TIA ──► S2D ──► LA ══╦══► sampler D0   (clk0)
      60fF      6 ps, 50Ω   80fF                   ▲ OC ═╣══► sampler E90  (clk90)
                                                   └─────╣══► sampler D180 (clk180)
                                                         ╚══► sampler E270 (clk270)
   samplers ──► Alexander PD ── up/dn lanes a, b ──► DCO proportional loads
   samplers ──► retimer (clk90) ──► demux 1:2 (clk2g) ── 8 bits @ 2 GHz ──► logic
   logic ── coarse[62:0], fine[62:0] ──► DCO banks
   DCO ──► clock buffers ──► clk0/90/180/270 ;  clk270 ──► divider ──► clk2g, clk500, clk125
   iref ──► bias ──► S2D tail, DCO ring current
```

## Results

Every figure names its run, kept in `doc/runs/` (`lane_tt` is
`signoff sim signoff/orx8.toml lane --corner tt`), and its source: schematic (transistors with
estimated wire loads), model, or RTL. No figure is from an extracted layout.

The `lane` bench measures the blocks, trains the RTL on the model and then runs the whole
transistor receive slice from the photodiode current through the bench's bump, trace and pad to
the demux outputs, loaded by kit flip-flops. It starts from the codes, offset-loop and S2D
reference voltages and sampling phase found on the model, sends 160 bits of PRBS7 at 8 Gb/s and
50 uA pp with the proportional path live, and compares the last 127 at the demux outputs.
Runs `lane_tt`, `lane_ss`, `lane_ff` (schematic; the model's eye from the model):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors, of 127 compared | 0 | 0 | 0 | 0 at every corner |
| Edge-order errors | 0 | 0 | 0 | 0 (own row) |
| Eye height at the sampler input (mVppd) | 1151 | 887 | 1239 | 130 at ss |
| Eye width at the sampler input (UI) | 0.993 | 0.970 | 0.995 | 0.55 at ss |
| Model's eye height on the same bits (mVppd), model | 1152 | 935 | 1236 | |
| Model against lane, eye height (%) | 0.08 | 5.4 | 0.19 | 20 |
| Energy, transistor blocks with DCO, divider, clock buffers (pJ/bit) | 0.315 | 0.244 | 0.455 | 1.4 at tt |
| Codes from the RTL on the model (coarse, fine) | 29, 35 | 18, 21 | 36, 48 | |
| Model's sampling phase, lane's at the first bit (UI) | 0.000, 0.007 | -0.105, -0.108 | -0.001, 0.009 | within 0.05 |
| CPU time of the bench, model part included (s) | 1190 | 1190 | 1247 | |

A 127-bit run shows function, not an error rate, and ngspice adds no device noise in
transient. The eye is taken at the sampler input (la_p - la_n) over the compared bits.

The `model` bench (runs `model_tt`, `model_ss`, `model_ff`, model) measures its own blocks at
the corner, trains the RTL on the model from power-up at +200 and -200 ppm, measures the ring at
the lock codes and trains again. The rates are estimates at 1e-12 from the statistical eye at
each bit's phase error. Jitter tolerance assumes 2.5 uA rms noise, 0.01 UI rms random jitter
and offsets at their limits (20 mV sampler, 10 mV LA) on PRBS31 at 50 uA pp. Sensitivity uses
the measured noise and the sampler offset of 8 seeds, with the LA's residual taken from the
operating point without mismatch.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock from cold at 200 ppm, power-up included (us) | 20.2 | 21.1 | 19.6 | 50 |
| Jitter tolerance at 4 MHz (UIpp) | 2.0 | 2.0 | 2.0 | 0.3 |
| Sensitivity (uA pp) | 15.5 | 20.8 | 15.5 | 30 (stretch) |
| Highest DCO frequency visited in training (GHz) | 4.128 | 4.161 | 4.083 | |
| DCO table error at the lock codes (MHz) | 0.34 | 0.32 | 0.24 | 2.5 (own row) |
| CPU time (s) | 204 | 205 | 237 | |

The sweep of jitter amplitude stops at 2.0 UIpp, so 2.0 is a lower bound at every corner.

The `logic` bench (run `logic`, RTL on the model) runs 47 cocotb cases on the parameter sets
that `tb/write_params.py` wrote from block runs at tt, ss and ff: cold lock at +200 and
-200 ppm, calibration that can't succeed, missing reference, payload that is not PRBS, a
3000 ppm step, the coarse-step sweep, temperature drift through two hitless re-centrings,
four losses of lock, PRBS7 and PRBS31 with planted errors, and the reference phase stepped
across a DCO/32 period. It gave 0 failed cases and 0 unknown outputs
after reset (Icarus), in 142 CPU s.

The whole sign-off run with its four faults (`.ci/run` on a clean clone with an empty HOME,
8 cores) took 8,792 CPU s (147 CPU minutes) and 28.5 minutes. Inside it the lane bench took
1188 to 1308 CPU s a corner, the model bench 221 to 290, the dco bench 291 to 305 (its own
ngspice figure), and the fault runs 334 s of wall time after the rows. The rows at doubled
wire loads took about 20 CPU minutes of it: the dco bench 973 CPU s at three corners, and
sampler_offset and frontend about 230 s of wall time, one thread each. On 2 cores the run
needs about 74 minutes of ideal wall time, with a 22-minute lane as the longest single job.

Block figures at every corner are in `doc/datasheet.rst`, generated from the run records. In
short, from the schematic:

| Figure | Result | Limit | Run |
|---|---|---|---|
| Transimpedance at ss (dBohm) | 89.56 | 75 | `frontend_ss` |
| Bandwidth at ss (GHz) | 6.87 | 5 | `frontend_ss` |
| Input noise to 6 GHz at tt (uA rms) | 1.02 | 2.5 | `frontend_tt` |
| Offset-loop low corner, worst corner (MHz) | 0.389 (ff) | 0.5 (own row) | `frontend_ff` |
| Sampler offset, worst corner (mV, 3 sigma) | 17.1 (ss) | 20 | `sampler_offset_ss`, 100 seeds |
| LA residual offset, worst corner (mV, 3 sigma) | 5.4 (ss) | 10 | `la_offset_ss`, 100 seeds |
| DCO range, worst corner (GHz) | 2.74 to 5.58 | covers 3.6 to 4.4 | `dco_ff`, `dco_ss` |
| DCO fine step, worst corner (MHz) | 2.82 (ss) | 4 | `dco_ss` |
| DCO proportional step, all lanes and corners (MHz) | 10.96 to 11.95 | 8 to 16 | `dco_tt`, `dco_ff` |

Nothing analog is drawn on this kit, so the layout step is to double every estimated wire
load (`wire_scale = 2`). Rows of ours hold the front-end, DCO and sampler-offset rows again at
wire_scale 2, at the corners of their twins. The lane's rows cost a lane a corner, so they are
not CI rows there: `make wire-x2` runs the lane at tt, ss and ff from the codes that the logic
found on the model measured with doubled wire loads (runs `lane_wire2_tt`, `lane_wire2_ss`,
`lane_wire2_ff`, schematic, doubled wire loads). The LA's residual-offset row was not run
with doubled wire loads.

| Figure | wire_scale 1 | wire_scale 2 | Limit | Runs |
|---|---|---|---|---|
| Bit errors at tt, ss, ff, of 127 each | 0, 0, 0 | 0, 0, 0 | 0 | `lane_C`, `lane_wire2_C` |
| Eye height at ss (mVppd) | 887 | 877 | 130 | `lane_ss`, `lane_wire2_ss` |
| Eye width at ss (UI) | 0.970 | 0.976 | 0.55 | `lane_ss`, `lane_wire2_ss` |
| DCO range at tt (GHz) | 2.449 to 6.487 | 2.451 to 5.379 | covers 3.6 to 4.4 | `dco_tt`, `dco_wire2_tt` |
| DCO range at ss (GHz) | 2.099 to 5.581 | 2.096 to 4.627 | covers 3.6 to 4.4 | `dco_ss`, `dco_wire2_ss` |
| DCO range at ff (GHz) | 2.741 to 7.039 | 2.742 to 5.866 | covers 3.6 to 4.4 | `dco_ff`, `dco_wire2_ff` |
| DCO fine step, worst corner (MHz) | 2.82 (ss) | 1.62 (ss, ff) | 4 | `dco_C`, `dco_wire2_C` |
| DCO proportional step, smallest (MHz) | 10.96 (tt) | 9.41 (tt) | 8 to 16 | `dco_tt`, `dco_wire2_tt` |

The DCO's fastest code loses 17 % with doubled wire loads, because every switched-off bank
unit still loads the ring through its plate wire. The front end and the eye barely move. The
full side-by-side table, every figure at each corner, and the reasons are in the section
"Doubled wire loads" of `doc/datasheet.rst`, and `doc/eye_ss_wire_x2.png` shows the ss eye at
wire_scale 1 and 2 on the same axes.

The logic's flow and its rows stand in `signoff/pending`. The crossed corners of process,
supply, temperature and passives are in `doc/crossed_corners.rst`.

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog
13, Python 3.11 with pip, and `signoff`, the project's sign-off tool. The Python packages in
`requirements.txt` (cocotb among them) are installed by `make deps`, which `make lane` and
`make test` run first, so the set-up is the two commands:

```
make lane        # the typical lane: prints errors, bits, eye, energy and CPU time
make test        # the pytest tests
```

`make lane CORNER=ss` runs another corner, and `make dco` and `make frontend` run those
benches. The results land in `build/signoff/`. `make ci` runs the tests and the whole sign-off
run (what .ci/run calls). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off,
and `SIGNOFF OPEN` means that every failing item is on the pending list, which `make pending`
prints.

`make -j3 wire-x2` runs the lane with doubled wire loads at tt, ss and ff, and
`make eye-wire-x2` then draws the ss eye at wire_scale 1 and 2. `make -j2 record-runs` reruns the benches behind the datasheet and keeps each run's figures in
`doc/runs/`, and `make datasheet` writes `doc/datasheet.rst` from them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one leaf block a file; `dco.sp` and `rx_lane.sp` are generated by `gen_dco.py` and `gen_lane.py`; `behavioural/` holds fast views that never enter a sign-off row |
| `channel/` | the bench's photodiode, bump, trace and pad network, and its generator |
| `benches/` | ngspice decks and command benches (`blocks`, `model` and `lane` share `benches/model.py`) |
| `orx8/` | measurement and bench code (PRBS, stimulus, waveform reading, eye, alignment, energy, kit cell loads, DCO runs, block measurements for the model, the lane) |
| `model/` | the Python model: parameter sets, channel, front end, samplers, DCO table, the analog side of the loop, budgets |
| `rtl/` | rx_digital and its modules (SystemVerilog); ports and registers in `doc/registers.rst` |
| `tb/` | the cocotb harness and cases, the training run of the model bench, the Icarus reset test, unit benches, and the writer of the logic bench's parameter sets |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet and its generator with the run records, design review, design failures, training note, registers, crossed corners, plots |
| `tests/` | pytest tests, with our own inputs in `cases/` and planted faults in `faults/` |

## Notes

- The lane's integral codes are static through its run, taken from the logic's lock on the
  model, and the proportional path is live throughout.
- A 127-bit run proves no low error rate. ngspice's devices are silent in transient, so the
  lane shows function, eye and energy, not a bit error rate. Every rate from the model is an
  estimate with the noise and jitter it states.
- The bench channel is our own model. No compliance with a standard is claimed.
- Four fault entries from three patches are listed for sign-off: up and dn swapped at the phase detector's output
  (it fails `bbpd_function`, and `lock_time` through the model's measured proportional sign),
  the offset loop reversed (it fails our row `la_offset_settled`), and the loop filter's
  integral sign reversed (it fails `logic_bench`). The layout fault waits for the logic's flow.
- `doc/datasheet.rst` holds the block figures at every corner, `doc/design_review.rst` the
  review table, `doc/failures.rst` the failures met so far, and `doc/crossed_corners.rst` the
  blocks at crossings of the specification's ranges.
