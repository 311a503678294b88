# orx8

orx8 is the receive slice of an optical module's line-side receiver die. It takes photodiode
current and delivers a 16-bit word at 500 MHz from 8 Gb/s NRZ, on ASAP7 low-threshold FinFETs
at 0.7 V. The front end is an inverter TIA, a single-to-differential stage and an inverter
limiting amplifier with an analog offset loop. Four StrongARM samplers run at half rate from a
quadrature ring DCO. An Alexander phase detector in transistors switches the DCO's
proportional loads directly, and the integral path will run through a digital loop filter to
the DCO's coarse and fine banks. A retimer, a transistor 1:2 demux and a divider bring the
samples to 2 GHz for the logic.

Every block is a hand-written SPICE subcircuit in `analog/`, simulated in ngspice with
estimated wire loads. Nothing is laid out. The SystemVerilog and the Python model are not
built yet (see `signoff/pending`).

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

The lane runs the whole transistor receive slice (every block of the data path, the DCO,
divider and clock buffers) from the photodiode current through the bench's bump, trace and pad
to the demux outputs, loaded by kit flip-flops. It sends 160 bits of PRBS7 at 8 Gb/s and
50 uA pp and compares the last 127 at the demux outputs. Figures are from the schematic (no
layout exists), run by `signoff sim signoff/orx8.toml lane --corner C` on the committed design.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors, of 127 compared | 0 | 0 | 0 | 0 |
| Edge-order errors | 0 | 0 | 0 | 0 (own row) |
| Eye height at the sampler input (mVppd) | 951 | 577 | 1128 | 130 at ss |
| Eye width at the sampler input (UI) | 0.988 | 0.986 | 0.988 | 0.55 at ss |
| Energy, transistor blocks with DCO, divider, clock buffers (pJ/bit) | 0.319 | 0.245 | 0.464 | 1.4 at tt |
| Kit flip-flop loads, apart (pJ/bit) | 0.0038 | 0.0034 | 0.0045 | |
| DCO codes found (coarse, fine) and frequency (GHz) | 37, 25, 3.999 | 21, 24, 4.016 | 48, 23, 4.003 | |
| CPU time of the lane bench (s) | 1017 | 979 | 1196 | |

The proportional path is live throughout: at tt the phase detector gave 17 up and 15 down
pulses on lane a and 14 and 14 on lane b over the run. A 127-bit run shows function, not an
error rate, and ngspice adds no device noise in transient. The eye figures are from the
sampler input (la_p - la_n) over the compared bits, folded on the sent bits.

Block figures at every corner are in `doc/datasheet.rst`. In short, from the schematic:

| Figure | Result | Limit | Bench |
|---|---|---|---|
| Transimpedance at ss (dBohm) | 83.0 | 75 | `frontend` |
| Bandwidth at ss (GHz) | 6.89 | 5 | `frontend` |
| Input noise to 6 GHz at tt (uA rms) | 1.03 | 2.5 | `frontend` |
| Offset-loop low corner, worst corner (MHz) | 0.408 (ff) | 0.5 (own row) | `frontend` |
| Sampler offset, worst corner (mV, 3 sigma) | 17.1 (ss) | 20 | `sampler_offset`, 100 seeds |
| LA residual offset, worst corner (mV, 3 sigma) | 5.4 (ss) | 10 | `la_offset`, 100 seeds |
| DCO range, worst corner (GHz) | 3.35 to 5.30 | 3.6 to 4.4 | `dco` |
| DCO fine step, worst corner (MHz) | 2.81 (ss) | 4 | `dco` |
| DCO proportional step, all lanes and corners (MHz) | 10.97 to 11.82 | 8 to 16 | `dco` |

The model, the logic, its flow and the model's rows (lock time, jitter tolerance, the model's
agreement with the lane) are not built; they stand in `signoff/pending`.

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

`make -j2 record-runs` reruns the benches behind the datasheet and keeps each run's figures in
`doc/runs/`, and `make datasheet` writes `doc/datasheet.rst` from them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one leaf block a file; `dco.sp` and `rx_lane.sp` are generated by `gen_dco.py` and `gen_lane.py`; `behavioural/` holds fast views that never enter a sign-off row |
| `channel/` | the bench's photodiode, bump, trace and pad network, and its generator |
| `benches/` | ngspice decks and command benches |
| `orx8/` | measurement and bench code (PRBS, stimulus, waveform reading, eye, alignment, energy, kit cell loads, DCO code search, the lane) |
| `model/` | the Python model (the channel so far) |
| `rtl/`, `tb/` | the logic and its bench (not built yet) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, training rules, plots |
| `tests/` | pytest tests, with our own inputs in `cases/` and planted faults in `faults/` |

## Notes

- The lane's start state (DCO codes, offset-loop and S2D reference voltages, sampling phase)
  comes from the lane bench's own characterisation at each corner, because the model and the
  logic that will find it are not built yet.
- The proportional path is live throughout the lane run, and the integral codes are static.
- A 127-bit run proves no low error rate. ngspice's devices are silent in transient, so the
  lane shows function, eye and energy, not a bit error rate.
- The bench channel is our own model. No compliance with a standard is claimed.
- One planted fault is listed for sign-off: up and dn swapped at the phase detector's output,
  which fails ``bbpd_function``. The reversed offset loop is planted too, but the
  ``la_offset`` bench stops with an error on it instead of failing its row, so it stands in
  `signoff/pending`.
- `doc/datasheet.rst` holds the block figures at every corner, `doc/design_review.rst` the
  review table, and `doc/failures.rst` the failures met so far.
