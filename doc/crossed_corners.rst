Crossed corners
===============

The three sign-off corners move devices, supply, temperature and passives together: ss with
0.665 V, 100 C and R and C 15 % high, ff with 0.735 V, 0 C and R and C 15 % low. The
specification allows any mix inside 0.7 V +-5 %, 0 to 100 C and R and C +-15 %, so we ran each
block's shortest bench once at four crossings of those ranges before closing the corners, and
later every other bench that a row uses, the model and the lane included. Every figure below is
from the schematic (transistors with estimated wire loads, ideal R and C scaled by the
crossing), simulated in ngspice on the ASAP7 models through ``signoff sim``. Each bench and
crossing had its own run and output folder. The rows in ``spec/values.csv`` of each run are
kept in ``doc/runs/crossed/BENCH_CROSSING.csv`` (named ``crossed/BENCH_CROSSING`` below), with
the figures that the bench printed, as the records in ``doc/runs`` do. ``la_stage`` and
``sampler_delay`` carry no row, so their records hold only those figures.
``make record-crossed-BENCH_CROSSING`` runs a bench with ``--at`` as listed below and makes
its record. The deck benches at the two RC crossings (``frontend``, ``frontend_powerup``,
``sampler_delay``, ``la_stage``) ran in the configuration below instead, which that target does
not use. ``make -j2 lane-crossings`` runs the four lanes. On the code of commit fb14881 a lane
took 390 to 460 CPU s, against 22 to 24 CPU minutes two at a time on earlier designs.

The front end changed after the earlier records here. The S2D's input pair and tail are
doubled, with its sink replica doubled. The LA's input-node current sources run at a different
size, and the LA's sinks are resistors. Two band-limiting capacitors sit across the feedback
resistors of LA stages 2 and 4. The TIA has 320 + 320 fins and a 700 ohm feedback resistor. A
new block, the DC-cancellation loop (``analog/dccancel.sp``), sinks the excess mean photocurrent
at the TIA input, and a new bench, ``frontend_overload``, runs the front end at 500 uA pp on a
420 uA mean with the samplers clocked. The benches that these changes reach (``frontend``,
``frontend_powerup``, ``frontend_linear``, ``frontend_overload``, ``la_offset``,
``sampler_offset``, ``la_stage``, ``model`` and ``lane``) were run again at the four crossings
on the code of commit fb14881, and so were their datasheet records at tt, ss and ff. Below,
"the code of commit fb14881" means that commit with the repairs committed beside these records:
the ``frontend`` deck's print of the DC block's power, ``frontend_linear``'s probe of the
DC-cancellation gate, an operating-point retry in the lane bench, gmin stepping for the
``la_offset`` bench's nominal point and a smaller charge tolerance for a seed that stops on its
time step at every setting. Their netlists differ from fb14881 in comments only.
``frontend_powerup`` runs on the deck with a 5 ns maximum step. The plain ss and ff references
of these benches are the datasheet's records ``frontend_ss``, ``la_stage_ss`` and so on, made on
the same code (``la_stage`` has no plain ff record).

The ``sampler_delay``, ``dco``, ``bbpd_decisions``, ``retimer_alignment``, ``divider`` and
``demux`` records were not made again. ``sampler_delay`` is on the code of commit 493e687,
where the LA's common-mode loop targets the trip point of a replica of the LA's last stage
through an error amplifier, and the samplers are measured at that trip point. The ``dco``
records at the four crossings were made on the code of commit d518046, after the cost changes
that followed commit 65ee507 (the sampler offset search by brackets, the LA offset bench's
single run, the model's shorter DCO decks and the ``dco`` bench's shorter schedule). The other
records are older, as none of those changes reaches their benches.

Crossings
---------

- **ss cold:** ss devices, 0.665 V, 0 C, R and C 15 % high.
  ``signoff sim signoff/orx8.toml BENCH --corner ss --at temp=0``
- **ff hot low:** ff devices, 0.665 V, 100 C, R and C 15 % low.
  ``signoff sim signoff/orx8.toml BENCH --corner ff --at temp=100 --at vdd=0.665``
- **ss low RC:** ss devices, 0.665 V, 100 C, R and C 15 % low.
  ``signoff sim signoff/orx8.toml BENCH --corner ss --at res_scale=0.85 --at cap_scale=0.85``
- **ff high RC:** ff devices, 0.735 V, 0 C, R and C 15 % high.
  ``signoff sim signoff/orx8.toml BENCH --corner ff --at res_scale=1.15 --at cap_scale=1.15``
- **ff hot:** ff devices, 0.735 V, 100 C, R and C 15 % low, for the DCO only.
  ``signoff sim signoff/orx8.toml dco --corner ff --at temp=100``

``--at`` takes one name, and commas in its value make a sweep of that name, so two names need
the option twice. ``signoff sim`` refuses a parameter that a deck bench's own text never names,
even where its cells use it ("the deck of bench la_stage never uses {cap_scale}"). The passive
crossings of the deck benches (``frontend``, ``la_stage``, ``sampler_delay``,
``bbpd_decisions``, ``retimer_alignment``) were therefore run as two added corners in a
configuration that includes ``signoff/orx8.toml`` and adds nothing else, with
``signoff sim crossed.toml BENCH --corner ss_rc_low`` (or ``ff_rc_high``):

.. code-block:: toml

   include = "signoff/orx8.toml"

   [[corner]]
   name = "ss_rc_low"
   process = "ss"
   vdd = 0.665
   temp = 100
   params = { res_scale = 0.85, cap_scale = 0.85, wire_cap = 0.15e-15, clock_wire_cap = 1.0e-15, wire_scale = 1.0 }

   [[corner]]
   name = "ff_rc_high"
   process = "ff"
   vdd = 0.735
   temp = 0
   params = { res_scale = 1.15, cap_scale = 1.15, wire_cap = 0.15e-15, clock_wire_cap = 1.0e-15, wire_scale = 1.0 }

The command benches (``dco``, ``divider``, ``demux``, and ``frontend_overload`` with the other
Python benches) take ``--at`` as listed. R and C do not enter the sampler, phase detector,
retimer, divider or demux, so their passive crossings repeat the datasheet's plain ss and ff
figures to the digits given there, which checks the set-up. The
ff hot crossing was added because the ff hot low run showed that temperature, not the supply,
lifts the bottom of the DCO range. Plain ss and ff runs of ``frontend`` and ``la_stage`` are
given as references.

``sampler_delay`` at ss cold once stopped on its own sentinel test (see below). The deck is
mended, and its record at ss cold, like the others, is a whole run of the bench.

The DCO rows were run again after the fixes below, and their records hold those runs.

Results
-------

Limits: ``transimpedance`` at least 75 dBohm, ``bandwidth`` at least 5 GHz, ``noise`` at most
2.5 uA rms, ``offset_loop_low_corner`` at most 0.5 MHz, ``offset_loop_peaking`` (ours) at most
1 dB, ``dco_low`` at most 3.6 GHz, ``dco_high`` at least 4.4 GHz, ``dco_fine_step`` at most
4 MHz, ``dco_proportional_step`` 8 to 16 MHz near 4 GHz, no errors in ``bbpd_function``,
``retimer_function``, ``divider_function`` and ``demux_function``. The locked front-end rows
name one corner each. They are judged here at every crossing, because the crossings are inside
the specification's ranges. Our rows of the band-limited front end and the DC-cancellation loop
are ``bandwidth_floor`` at least 5.5 GHz, ``decision_noise`` at most 1.5 uA rms,
``dc_cancellation_crossover`` 10 to 200 kHz, ``dc_cancellation_range`` at least 500 uA sunk,
``overload_eye_height`` at least 130 mVppd and ``overload_eye_width`` at least 0.55 UI.
signoff judges them at tt, ss and ff. At the crossings they are budgets, and we report each
against its limit here, with our budget of at least 80 dBohm for the transimpedance.

.. list-table::
   :header-rows: 1
   :widths: 14 12 54 20

   * - Bench
     - Crossing
     - Figures (schematic)
     - Verdict
   * - ``frontend``
     - ss
     - Zt 95.27 dBohm, bandwidth 5.64 GHz, noise 0.84 uA rms, low corner 0.050 MHz, peaking
       0.03 dB, decision noise 1.17 uA rms, DC-cancellation crossover 79.4 kHz and range
       516.7 uA (``frontend_ss``)
     - reference
   * - ``frontend``
     - ss cold
     - 98.54 dBohm, 6.57 GHz, 0.66 uA rms, 0.069 MHz, 0.07 dB, 1.00 uA rms, 94.5 kHz,
       518.8 uA (``crossed/frontend_ss_cold``)
     - all nine rows and the 80 dBohm budget hold, bandwidth the lowest of the crossings
   * - ``frontend``
     - ff hot low
     - 95.94 dBohm, 8.16 GHz, 0.90 uA rms, 0.110 MHz, 0.05 dB, 1.66 uA rms, 127.3 kHz,
       513.2 uA (``crossed/frontend_ff_hot_low``)
     - ``decision_noise`` missed (1.66 against 1.5 uA rms), the other eight rows and the
       80 dBohm budget hold
   * - ``frontend``
     - ss low RC
     - 84.08 dBohm, 7.44 GHz, 1.06 uA rms, 0.076 MHz, 0.00 dB, 1.88 uA rms, 113.2 kHz,
       517.6 uA (before the fix below: 70.99 dBohm) (``crossed/frontend_ss_rc_low``)
     - ``decision_noise`` missed (1.88 against 1.5 uA rms), the other eight rows hold,
       transimpedance 9.1 dB inside 75 dBohm and 4.1 dB over the 80 dBohm budget
   * - ``frontend``
     - ff high RC
     - 114.88 dBohm, 6.72 GHz, 0.58 uA rms, 0.395 MHz, 0.61 dB, 0.89 uA rms, 105.0 kHz,
       510.8 uA (``crossed/frontend_ff_rc_high``)
     - all nine rows and the 80 dBohm budget hold, low corner 21 % inside
   * - ``frontend``
     - ff
     - 104.60 dBohm, 9.81 GHz, 0.69 uA rms, 0.361 MHz, 0.31 dB, 1.39 uA rms, 156.9 kHz,
       511.5 uA (``frontend_ff``)
     - reference
   * - ``frontend_overload``
     - ss
     - eye 1035.8 mVppd and 0.963 UI at 500 uA pp on a 420 uA mean, 40 CPU s
       (``frontend_overload_ss``)
     - reference
   * - ``frontend_overload``
     - ss cold
     - 1076.1 mVppd, 0.962 UI, 43 s (``crossed/frontend_overload_ss_cold``)
     - ``overload_eye_height`` and ``overload_eye_width`` hold
   * - ``frontend_overload``
     - ff hot low
     - 1068.3 mVppd, 0.988 UI, 45 s (``crossed/frontend_overload_ff_hot_low``)
     - both rows hold
   * - ``frontend_overload``
     - ss low RC
     - 924.2 mVppd, 0.989 UI, 45 s (``crossed/frontend_overload_ss_rc_low``)
     - both rows hold
   * - ``frontend_overload``
     - ff high RC
     - 1292.4 mVppd, 0.971 UI, 82 s, one deck run again at the 1 ps fallback step
       (``crossed/frontend_overload_ff_rc_high``)
     - both rows hold
   * - ``frontend_overload``
     - ff
     - 1233.5 mVppd, 0.989 UI, 71 s, one deck run again at the 1 ps fallback step
       (``frontend_overload_ff``)
     - reference
   * - ``la_stage``
     - ss
     - TIA 57.36 dBohm (7.02 GHz), S2D 9.93 dB (28.4 GHz), LA stages 1 and 2 14.07 dB
       (19.5 GHz), stages 3 and 4 13.93 dB (17.1 GHz) (``la_stage_ss``)
     - reference, no row
   * - ``la_stage``
     - ss cold
     - 57.48 dBohm (8.47), 12.01 dB (26.4), 14.54 dB (20.0), 14.51 dB (17.7)
       (``crossed/la_stage_ss_cold``)
     - no row
   * - ``la_stage``
     - ff hot low
     - 54.75 dBohm (9.91), 9.56 dB (33.8), 15.90 dB (30.2), 15.73 dB (26.2)
       (``crossed/la_stage_ff_hot_low``)
     - no row
   * - ``la_stage``
     - ss low RC
     - 54.59 dBohm (8.60), 7.84 dB (36.3), 10.89 dB (30.4), 10.77 dB (25.3)
       (``crossed/la_stage_ss_rc_low``)
     - no row, 11.2 dB below ss in all
   * - ``la_stage``
     - ff high RC
     - 57.60 dBohm (9.44), 14.05 dB (26.1), 21.66 dB (19.6), 21.58 dB (18.0)
       (``crossed/la_stage_ff_rc_high``)
     - no row
   * - ``la_stage``
     - ff
     - 53.49 dBohm (14.66), 7.75 dB (29.7), 18.85 dB (61.2), 18.76 dB (53.9), from a run on
       a design before the present front end (entered with commit 2dc5ef0), as ``la_stage``
       has no plain ff record, so it does not compare with the rows above
     - reference, no row
   * - ``sampler_delay``
     - ss cold
     - at 0.356 V common mode: clock to q 39.5 ps at 10 mV and 45.0 ps at 1 mV, smallest
       input resolved in 40 ps 7.95 mV, 11.1 uW, 0 wrong decisions
       (``crossed/sampler_delay_ss_cold``)
     - no row
   * - ``sampler_delay``
     - ff hot low
     - 0.371 V, 30.0 ps, 34.4 ps, 0.061 mV, 16.0 uW, 0 errors
       (``crossed/sampler_delay_ff_hot_low``)
     - no row
   * - ``sampler_delay``
     - ss low RC
     - 0.373 V, 39.9 ps, 45.7 ps, 9.43 mV, 12.9 uW, 0 errors
       (``crossed/sampler_delay_ss_rc_low``)
     - no row
   * - ``sampler_delay``
     - ff high RC
     - 0.395 V, 25.6 ps, 29.0 ps, every input down to 3 uV within 40 ps, 18.0 uW, 0 errors
       (``crossed/sampler_delay_ff_rc_high``)
     - no row
   * - ``bbpd_decisions``
     - ss cold
     - 0 errors, clk180 to up_a 60.3 ps, lane setup and hold slack 81.8 and 43.2 ps, 28.7 uW
     - ``bbpd_function`` holds
   * - ``bbpd_decisions``
     - ff hot low
     - 0 errors, 46.2 ps, 92.5 and 32.5 ps, 32.8 uW
     - holds
   * - ``bbpd_decisions``
     - ss low RC
     - 0 errors, 60.4 ps, 73.9 and 51.0 ps, 35.1 uW
     - holds
   * - ``bbpd_decisions``
     - ff high RC
     - 0 errors, 36.4 ps, 94.1 and 30.8 ps, 47.2 uW
     - holds
   * - ``retimer_alignment``
     - ss cold
     - 0 errors, clk90 to q 44.7 ps (skew 0.07 ps), 17.0 uW
     - ``retimer_function`` holds
   * - ``retimer_alignment``
     - ff hot low
     - 0 errors, 34.7 ps (0.02 ps), 19.9 uW
     - holds
   * - ``retimer_alignment``
     - ss low RC
     - 0 errors, 48.2 ps (0.08 ps), 17.8 uW
     - holds
   * - ``retimer_alignment``
     - ff high RC
     - 0 errors, 28.9 ps (0.03 ps), 23.8 uW
     - holds
   * - ``divider``
     - ss cold
     - 0 errors in 34 samples, clk270 to clk2g 49.9 ps, clk2g to clk500 71.7 ps, duty 50.0 %
     - ``divider_function`` holds
   * - ``divider``
     - ff hot low
     - 0 errors, 38.3 ps, 54.2 ps, 49.8 %
     - holds
   * - ``divider``
     - ss low RC
     - 0 errors, 54.7 ps, 77.4 ps, 49.9 %
     - holds
   * - ``divider``
     - ff high RC
     - 0 errors, 31.9 ps, 45.2 ps, 49.9 %
     - holds
   * - ``demux``
     - ss cold
     - 0 errors in 31 bits, clock to q 55.0 ps, data lead 132.0 ps
     - ``demux_function`` holds
   * - ``demux``
     - ff hot low
     - 0 errors, 40.5 ps, 128.7 ps
     - holds
   * - ``demux``
     - ss low RC
     - 0 errors, 59.1 ps, 133.4 ps
     - holds
   * - ``demux``
     - ff high RC
     - 0 errors, 33.8 ps, 127.1 ps
     - holds
   * - ``dco``
     - ss cold
     - range 1.923 to 5.691 GHz, fine step 3.01 MHz (swept at 4.36 to 4.38 GHz),
       proportional 14.29 to 14.43 MHz (at 4.00 GHz)
     - all four rows hold
   * - ``dco``
     - ff hot low
     - 3.079 to 6.809 GHz, 1.97 MHz (at 4.41 to 4.42 GHz), 10.55 to 10.72 MHz (at 3.98 GHz)
     - all four rows hold (before the fix below: ``dco_low`` 3.652 GHz)
   * - ``dco``
     - ss low RC
     - 2.530 to 5.786 GHz, 1.95 MHz (at 4.40 to 4.42 GHz), 11.33 to 11.46 MHz (at 3.98 GHz)
     - all four rows hold
   * - ``dco``
     - ff high RC
     - 2.316 to 6.839 GHz, 2.86 MHz (at 4.40 to 4.42 GHz), 13.91 to 14.50 MHz (at 4.01 GHz)
     - all four rows hold
   * - ``dco``
     - ff hot
     - 3.272 to 7.161 GHz, 1.74 MHz (at 4.39 to 4.40 GHz), 10.01 to 10.34 MHz (at 3.97 GHz)
     - all four rows hold (before the fix below: ``dco_low`` 3.873 GHz)

The samplers are now measured at the replica's trip point, from 0.356 V at ss cold to 0.395 V
at ff high RC. At ss cold a 10 mV input takes 39.5 ps to q and the smallest input resolved in
40 ps is 7.95 mV, against 35.6 ps and 1.55 mV in the run on the earlier design (see "Bench
faults found at the crossings").

The DCO rows above are from the runs after every fix below (coarse unit 0.66 fF, node
capacitor 0.6 fF, proportional unit 0.195 fF, the bench's seeded operating point and its
anchored codes), in ``build/h7/a1_ss_cold``, ``build/h7/a1_ff_hot_low``,
``build/h7/a1_ss_rc_low``, ``build/h7/a1_ff_rc_high`` and ``build/h7/a1_ff_hot``. The bench
now sets its fine sweep and proportional base from a first transient at the run's own
condition, so every sweep sits at 4.36 to 4.43 GHz and every base at 3.96 to 4.01 GHz. The
four crossings' proportional steps in the table are from the runs of the shorter ``dco``
schedule on the code of commit d518046 (records ``doc/runs/crossed/dco_*.csv``), whose range
and fine step match those runs to the digits shown.

Each run also held the rows of ours with doubled wire loads (``wire_scale = 2``), which are
not rows at a crossing and are judged here against the same limits:

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Crossing
     - Range
     - Fine step
     - Proportional step
   * - ss cold
     - 1.923 to 4.655 GHz
     - 2.17 MHz (at 4.40 to 4.41 GHz)
     - 12.31 to 12.47 MHz (at 3.98 GHz)
   * - ff hot low
     - 3.077 to 5.769 GHz
     - 1.10 MHz (at 4.38 GHz)
     - 8.96 to 9.44 MHz (at 3.99 GHz)
   * - ss low RC
     - 2.526 to 4.830 GHz
     - 1.14 MHz (at 4.39 GHz)
     - 9.55 to 9.68 MHz (at 3.97 GHz)
   * - ff high RC
     - 2.315 to 5.672 GHz
     - 2.06 MHz (at 4.40 to 4.42 GHz)
     - 12.22 to 12.54 MHz (at 4.01 GHz)
   * - ff hot
     - 3.269 to 6.080 GHz
     - 1.14 MHz (at 4.41 GHz)
     - 8.76 to 8.80 MHz (at 3.97 GHz)

Every range, fine-step and proportional-step limit holds with doubled wire loads at every
crossing. The smallest proportional step is 8.76 MHz (ff hot, doubled wire loads) and the
largest 14.64 MHz (ff high RC), 9.5 % inside 8 MHz and 8.5 % inside 16 MHz. With the same
design, the plain corners give 12.64 to 13.05 MHz (tt), 13.11 to 13.25 MHz (ss) and 13.33 to
13.80 MHz (ff), and 10.94 to 11.21, 11.47 to 11.55 and 11.24 to 11.65 MHz with doubled wire
loads, and the top of the range at ss with doubled wire loads is 4.597 GHz
(``build/h7/a1_corners``).

Every proportional step has the intended sign at every crossing. The ``dco_proportional_step``
row reads the smallest of the four steps, and the largest (listed) is judged against its
16 MHz here as well.

Later runs
----------

Limits: ``sampler_offset`` at most 20 mV, ``la_offset`` at most 10 mV with no unsettled sample
(``la_offset_settled``), ``la_common_mode`` (ours) at most 30 mV, ``lock_time`` at most 50 us,
``jitter_tolerance`` at least 0.3 UIpp, ``sensitivity`` at most 30 uA pp (a stretch row),
``sensitivity_decision`` (ours, a budget at the crossings as above) at most 25 uA pp,
``model_dco_error`` at most 2.5 MHz, ``search_fmax_under_flow_clock`` at most 4.285 GHz, and
for the lane no errors in ``prbs7`` and ``edge_order``, ``bits_compared`` at least 127,
``eye_height`` at least 130 mVppd, ``eye_width`` at least 0.55 UI, ``energy`` at most
1.4 pJ/bit and ``model_agreement`` at most 20 %. ``la_common_mode`` is the largest distance of
the LA output common mode of any ``la_offset`` seed, idle or limited, from the sampler common
mode, which is the replica's trip point. ``frontend_powerup`` carries no row. It gives the time
after which the S2D reference, each offset filter node and the gate of the DC-cancellation loop
stay within 2 mV of their operating point, and the filter difference stays inside that band
from the start at every crossing. As above, rows that name one corner are judged at every
crossing. The records in this section are on the code of commit fb14881 (see above). The
model's sensitivity takes the decision noise and the seeded LA residual, with the figure from
the noise to 6 GHz in parentheses, and ``sensitivity_decision`` reads the same figure. The
decision noise and ``frontend_linear`` at the crossings are in "Decision noise and the linear
agreement at the crossings" below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 54 20

   * - Bench
     - Crossing
     - Figures (schematic, model for ``model``)
     - Verdict
   * - ``frontend_powerup``
     - ss cold
     - settled 19.70 us after power-up (reference 15.27 us, offset filter nodes 4.97 us,
       DC-cancellation gate 19.70 us) (``crossed/frontend_powerup_ss_cold``)
     - no row
   * - ``frontend_powerup``
     - ff hot low
     - 16.81 us (10.59, 4.65, 16.81) (``crossed/frontend_powerup_ff_hot_low``)
     - no row
   * - ``frontend_powerup``
     - ss low RC
     - 18.31 us (10.10, 3.44, 18.31) (``crossed/frontend_powerup_ss_rc_low``)
     - no row
   * - ``frontend_powerup``
     - ff high RC
     - 17.46 us (16.96, 6.79, 17.46) (``crossed/frontend_powerup_ff_rc_high``)
     - no row
   * - ``sampler_offset``
     - ss cold
     - mean plus 3 sigma 14.25 mV over 100 seeds (sigma 4.57 mV, worst 12.41 mV) at the
       sampler common mode of 0.3565 V (``crossed/sampler_offset_ss_cold``)
     - ``sampler_offset`` holds
   * - ``sampler_offset``
     - ff hot low
     - 15.48 mV (4.95, 13.89 mV) at 0.3706 V (``crossed/sampler_offset_ff_hot_low``)
     - ``sampler_offset`` holds
   * - ``sampler_offset``
     - ss low RC
     - 15.31 mV (4.89, 13.34 mV) at 0.3733 V (``crossed/sampler_offset_ss_rc_low``)
     - ``sampler_offset`` holds
   * - ``sampler_offset``
     - ff high RC
     - 14.65 mV (4.69, 12.50 mV) at 0.3949 V (``crossed/sampler_offset_ff_rc_high``)
     - ``sampler_offset`` holds
   * - ``la_offset``
     - ss cold
     - residual mean plus 3 sigma 5.09 mV over 100 seeds (sigma 1.68 mV), 0 unsettled, LA
       output common mode within 15.87 mV of the sampler common mode (idle 0.343 to
       0.372 V, limited 0.356 to 0.366 V) (``crossed/la_offset_ss_cold``)
     - ``la_offset``, ``la_offset_settled`` and ``la_common_mode`` hold
   * - ``la_offset``
     - ff hot low
     - 5.54 mV (1.84 mV), 0 unsettled, 18.59 mV (0.359 to 0.389 V, 0.360 to 0.365 V)
       (``crossed/la_offset_ff_hot_low``)
     - ``la_offset``, ``la_offset_settled`` and ``la_common_mode`` hold
   * - ``la_offset``
     - ss low RC
     - 5.66 mV (1.88 mV), 0 unsettled, 18.37 mV (0.362 to 0.392 V, 0.367 to 0.388 V)
       (``crossed/la_offset_ss_rc_low``)
     - ``la_offset``, ``la_offset_settled`` and ``la_common_mode`` hold
   * - ``la_offset``
     - ff high RC
     - 4.72 mV (1.56 mV), 0 unsettled, 16.04 mV (0.382 to 0.411 V, 0.3845 to 0.3850 V)
       (``crossed/la_offset_ff_rc_high``), after the injection tail was enlarged (59.67 mV
       and 1 unsettled before)
     - ``la_offset``, ``la_offset_settled`` and ``la_common_mode`` hold
   * - ``model``
     - ss cold
     - lock 21.20 us, jitter tolerance 2.00 UIpp, sensitivity 15.01 uA pp (10.22), table
       error 0.523 MHz, highest search frequency 4.196 GHz, lock codes (18, 25), 119 CPU s
       (``crossed/model_ss_cold``)
     - all six rows hold
   * - ``model``
     - ff hot low
     - 19.31 us, 1.95 UIpp, 24.98 uA pp (13.94), 0.083 MHz, 4.039 GHz, (40, 26), 112 s
       (``crossed/model_ff_hot_low``)
     - all six rows hold, ``sensitivity_decision`` 0.02 uA pp inside
   * - ``model``
     - ss low RC
     - 20.54 us, 2.00 UIpp, 31.06 uA pp (19.02), 0.318 MHz, 4.106 GHz, (25, 31), 113 s
       (``crossed/model_ss_rc_low``)
     - ``sensitivity`` (stretch) fails at 31.06 against 30 uA pp and ``sensitivity_decision``
       is missed at 31.06 against 25 uA pp, the other four rows hold
   * - ``model``
     - ff high RC
     - 20.26 us, 2.00 UIpp, 13.42 uA pp (8.78), 0.729 MHz, 4.165 GHz, (29, 44), 143 s
       (``crossed/model_ff_rc_high``)
     - all six rows hold
   * - ``lane``
     - ss cold
     - 0 errors in 127 bits, 0 edge errors, eye 1071.7 mVppd and 0.987 UI, 0.241 pJ/bit,
       model eye 1074.2 mVppd (0.24 % off), from codes (18, 25), 405 CPU s
       (``crossed/lane_ss_cold``)
     - all seven rows hold
   * - ``lane``
     - ff hot low
     - 0 errors in 127, 0 edge errors, 1053.3 mVppd and 0.977 UI, 0.444 pJ/bit, model
       1061.2 mVppd (0.75 %), (40, 26), 409 s (``crossed/lane_ff_hot_low``)
     - all seven rows hold
   * - ``lane``
     - ss low RC
     - 0 errors in 127, 0 edge errors, 600.7 mVppd and 0.990 UI, 0.306 pJ/bit, model
       675.7 mVppd (12.48 %), (25, 31), 390 s (``crossed/lane_ss_rc_low``)
     - all seven rows hold
   * - ``lane``
     - ff high RC
     - 0 errors in 127, 0 edge errors, 1292.2 mVppd and 0.985 UI, 0.520 pJ/bit, model
       1290.9 mVppd (0.10 %), (29, 44), 460 s (``crossed/lane_ff_rc_high``)
     - all seven rows hold

Every bench that a row uses has a run at every crossing. At ss low RC the stretch row
``sensitivity`` fails, which gates nothing, and our budget ``sensitivity_decision`` is missed.
Our budget ``decision_noise`` is missed at ss low RC and ff hot low (see "Results"):

- **la_offset at ff high RC (mended):** ``la_offset`` there first gave 59.67 mV against
  10 mV, with sample 28 of 100 unsettled (``signoff sim signoff/orx8.toml la_offset --corner
  ff --at res_scale=1.15 --at cap_scale=1.15``). The offset loop had run out of injection
  current. The sample needs about 73 uA of differential current at the LA input for the
  mismatch of the S2D sinks and pair and of the common-mode sources, and the injection tail
  gives 73 uA there (87.5 uA without mismatch). Those currents follow iref while the tail
  follows Rbias, so R 15 % high leaves the least range. The residual grows smoothly with the
  mismatch, and no start state or kick finds a second state. The tail was raised from 160 to
  192 fins at the same loop gain (Design failures, "LA offset at ff with R and C high: cause
  and fix"), and the crossing then gave 4.30 mV with no unsettled sample, and 4.72 mV with
  none on commit 493e687. On the code of commit fb14881 it gives 4.72 mV, again with none
  (``crossed/la_offset_ff_rc_high``).
- **sensitivity with the decision noise:** 15.01 uA pp at ss cold, 24.98 at ff hot low, 31.06
  at ss low RC and 13.42 at ff high RC, against the 30 uA pp of the stretch row and the
  25 uA pp of ``sensitivity_decision``. Before the present front end they were 30.57,
  47.52, 62.75 and 26.12 uA pp. ss low RC misses both limits, by 1.06 and 6.06 uA pp, and ff
  hot low holds ``sensitivity_decision`` by 0.02 uA pp. At ss low RC the front end still has
  the least gain (84.1 dBohm) and the decision noise is 1.88 uA rms, and at ff hot low it is
  1.66 uA rms, both over the 1.5 uA rms of ``decision_noise``. R is 15 % low at both
  crossings, and the resistor spread described below sets both. With the noise to 6 GHz the
  figures are 8.8 to 19.0 uA pp.

The lane's eye is smallest at ss low RC, 600.7 mVppd, 4.6 times the 130 mVppd of
``eye_height``. The model's eye there is 12.48 % above it, inside the 20 % of
``model_agreement`` but the widest gap of the crossings (4.17 % before the present front end).
The overload eye is also smallest at ss low RC, 924.2 mVppd and 0.989 UI, 7.1 times the
130 mVppd of ``overload_eye_height``. ``sampler_offset`` at the two RC crossings repeats plain
ss and ff to the digit (15.31 and 14.65 mV, records ``sampler_offset_ss`` and
``sampler_offset_ff``), as R and C do not enter the sampler, and so does ``sampler_delay``.
The S2D reference in ``frontend_powerup`` follows the offset filter's R and C, from 10.10 us at
ss low RC to 16.96 us at ff high RC (17.99 us at plain ss, ``frontend_powerup_ss``). The gate of
the DC-cancellation loop settles last at every crossing, from 16.81 us at ff hot low to
19.70 us at ss cold (25.68 us at plain ss), and sets the power-up time.

The four lanes and the four ``model`` runs were made again on the code of commit fb14881. Each
lane simulates its own blocks, locks its model part and then starts the transistor lane from
the state under data, a fixed point of the held slow nodes (``oc_p``, ``oc_n``, ``ref`` and the
DC-cancellation gate ``dc``) found by short front-end transients at a 2 ps maximum step. The
latency run is at 1 ps and the preamble and main run at 1.5 ps. Each lane locked at the same
codes as the ``model`` run at its crossing. The fixed point was found in one step (seven
front-end runs) at three crossings and in two steps (eight runs) at ff high RC. It lies within 0.32 mV of the idle operating point, and at the first compared bit the slow nodes
are within 0.07 mV of it, inside the lane's settled check of 0.2 mV:

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 14 14 12

   * - Crossing
     - Fixed point from idle, oc_p, oc_n, ref, dc (mV)
     - First compared bit from the fixed point, largest (mV)
     - Model's eye at idle (mVppd)
     - Model's eye under data (mVppd)
     - LA slope at idle and under data
     - Fixed point (CPU s)
   * - ss cold
     - +0.078, -0.031, -0.164, +0.012
     - 0.030
     - 1074.2
     - 1074.2
     - 28.4, 27.9
     - 53.1
   * - ff hot low
     - -0.311, -0.160, -0.110, +0.041
     - 0.056
     - 1064.8
     - 1061.2
     - 38.1, 31.0
     - 50.6
   * - ss low RC
     - +0.049, +0.007, -0.118, +0.045
     - 0.037
     - 676.0
     - 675.7
     - 12.11, 12.04
     - 51.8
   * - ff high RC
     - -0.121, -0.144, -0.312, +0.009
     - 0.069
     - 1290.9
     - 1290.9
     - 145.0, 14.7
     - 65.7

The figures are from the lane records named in the table above (schematic, and the model for
the model's eyes). The LA slope is the static curve's slope at the origin with the slow nodes
held at idle or at the fixed point. On an earlier design, commit 4ff95f5 ran the ss cold lane
through its main run and then stopped in the model's eye at the state under data, on a
singular matrix in the limiting deck (node ``n.xla.np2p#di``). That commit runs the sweep with
a 1 Tohm shunt on every node, and 34e9b8b runs it without the shunt first and adds it only
after a singular matrix. On 34e9b8b the ss cold lane ran whole.

``bbpd_decisions`` at ss cold and ff hot low was run again on the dynamic flops (``make
record-crossed-bbpd_decisions_CROSSING``). The detector has no R or C, so signoff refuses its
runs at the two RC crossings, and those rows give the static flops of the earlier design.

Transimpedance with slow devices and low R
------------------------------------------

- **Seen:** before the fix, 70.99 dBohm at ss low RC against the 75 dBohm of
  ``transimpedance``, and 82.95 dBohm at plain ss. Bandwidth (8.07 GHz) and noise (1.84 uA rms) still hold there.
- **Cause:** each gain block sets its gain with an absolute resistor against a device
  transconductance: Rf of the TIA, the S2D loads and the LA's shunt resistors (R2, R4). From
  ss to ss low RC every resistor falls by 26 % (0.85/1.15), and before the fix the ``la_stage`` gains fell by
  2.8 dB (TIA), 2.3 dB (S2D), 3.5 and 3.4 dB (LA stages 1 and 2, 3 and 4), 12.0 dB in all. The ss
  corner pairs slow devices with high R, and the high R hides this case. Over the crossings the
  transimpedance spreads from 71.0 dBohm (ss low RC) to 103.5 dBohm (ff high RC).
- **Fix:** the LA's feedback resistors R2 and R4 went from 2.4k to 3.3k, which adds about
  3 dB to each LA pair, and the offset filter's resistors from 22M to 47M, which moves the
  filter corner from 260 to 120 Hz and takes back the loop gain that the LA added. After the
  fix the front end gave 78.17 dBohm at ss low RC and the low corner 0.412 MHz at ff high RC
  (was 0.441). The table above holds later runs, on the code of commit fb14881 (84.08 dBohm
  and 0.395 MHz), and Design failures ("Transimpedance at ss devices with R and C low") lists
  the attempts. The resistor spread itself remains, and the transimpedance spans 84.1 to
  114.9 dBohm over the crossings. Biasing the gain stages from a reference whose
  transconductance tracks 1/R would narrow it and is not done.

DCO range bottom when fast and hot
----------------------------------

- **Seen:** the slowest code (coarse 63, fine 63) runs at 3.652 GHz at ff hot low and
  3.873 GHz at ff hot, against the 3.6 GHz of ``dco_low``. Plain ff gives 3.347 GHz.
- **Cause:** short transients of the same deck at code 63/63 (ff devices, R and C 15 % low,
  by hand) give the stage supply ``xdco.xstage0.vring``, the ring supply current and the
  frequency:

  - 0 C, 0.735 V: 0.419 V, 445 uA, 3.348 GHz
  - 100 C, 0.735 V: 0.397 V, 490 uA, 3.873 GHz
  - 100 C, 0.665 V: 0.386 V, 431 uA, 3.652 GHz
  - 0 C, 0.665 V: 0.415 V, 393 uA, 3.107 GHz

  Heat raises the starved stages' current by about 10 % and lowers their swing with the
  inverter threshold (the ph0p peak falls from 0.507 to 0.465 V), so the frequency rises 16 %
  from 0 to 100 C. A lower supply takes back only part of that through the source pmos. The
  full coarse and fine load, sized for 2.98 GHz at tt, cannot pull the ring down to 3.6 GHz
  when small capacitors meet hot fast devices.
- **Fix:** the coarse unit went from 0.51 to 0.66 fF, which pulls the slowest code down at
  every corner, and the fixed node capacitor from 1.1 to 0.6 fF, which lifts the fastest code
  so that ss with doubled wire loads keeps 4.4 GHz (4.627 GHz, was 4.499). ff hot now gives
  3.284 GHz and ff hot low 3.090 GHz. The fine unit stayed at 0.063 fF, so the fine bank spans
  about two coarse steps in place of 2.5, with no gap at any corner or crossing. The attempts
  are in ``doc/failures.rst``. The larger proportional unit (see above) moved these figures to
  3.272 GHz (ff hot), 3.079 GHz (ff hot low) and 4.597 GHz (ss, doubled wire loads).

Proportional step at ff and 100 C with doubled wire loads
---------------------------------------------------------

- **Seen:** with the bench's base at 4 GHz, the smallest proportional step was 7.52 MHz at ff
  hot (at 3.98 GHz) and 7.64 MHz at ff hot low (at 3.99 GHz) with doubled wire loads, against
  the 8 MHz of ``dco_proportional_step`` (``build/h7/a0_ff_hot``, ``build/h7/a0_ff_hot_low``).
  The largest over the crossings was 12.51 MHz at ff high RC (``build/h7/a0_ff_rc_high``).
- **Cause:** at a fixed frequency the step is the unit's switched capacitance over the node
  capacitance that sets 4 GHz. Hot fast devices need the most node capacitance for 4 GHz, and
  cap_scale 0.85 shrinks the unit. Doubled wire loads add 0.15 fF to each plate, and the
  switched capacitance Cu^2 / (Cu + Cplate) falls by 11 %. The largest step was 1.66 times the
  smallest, inside the 2.0 of the 8 to 16 MHz window, so a larger unit can centre them.
- **Fix:** the proportional unit went from 0.18 to 0.195 fF (``analog/dco_prop.sp``), which
  adds 16 % to every step and about 0.05 fF of fixed load to each ring node. The smallest step
  is now 8.76 MHz (ff hot, doubled wire loads) and the largest 14.64 MHz (ff high RC), with the
  intended sign everywhere. A larger plate (1.5 fF with a 0.225 fF unit) would cut the wire
  sensitivity from 11 to 8 %, but its fixed load would take about 2 % off the top of the range
  at ss with doubled wire loads, the range row with the least room, so it was not taken.

Bench faults found at the crossings
-----------------------------------

- **dco at ss cold:** ``.option noopiter`` (written by ``orx8/dco.py``) sends ngspice straight
  to gmin stepping. At ss cold gmin and source stepping both failed ("trouble with node iref"),
  and the bench stopped before any code ran. A ``.nodeset`` of 0.33 V on ``iref`` mended ss
  cold, and ff hot low then failed the same way, so a deck whose operating point fails under
  gmin stepping now runs again without ``noopiter``, where plain Newton from the nodeset finds
  the same single operating point. Both crossings run whole.
- **Joined ring decks at ss cold and ss low RC:** once the ring decks joined the bank units
  that switch together over their schedule (``doc/failures.rst``, "DCO bench cost, second
  look"), the model's points run at ss cold found no operating point either by gmin stepping
  or by plain Newton ("trouble with node iref"), and at ss low RC gmin stepping met singular
  matrices on its way (``xdco.xprop_b0.up_bar``), which the harness stops on. The joined
  circuit has the same operating point, so the path to it is at fault. A ring deck now tries
  KLU third, after gmin stepping and plain Newton, and KLU's pivoting finds it at ss cold. At
  ss low RC plain Newton finds it. tt, ss and ff need no retry.
- **sampler_delay at ss cold:** after a low decision at 0 C, q settles 1.8 to 4.1 uV below
  ground. The deck marks an unset measure with -1 and tests ``qend lt 0``, so every odd edge
  reads as a failed measure and the bench stops, although every decision is right. The deck
  now tests the sentinel against -0.5 V. Run again then
  (``signoff sim signoff/orx8.toml sampler_delay --corner ss --at temp=0``), it gave 35.6 ps
  at 10 mV, 1.55 mV resolved in 40 ps, 12.2 uW and 0 errors, as computed by hand from the
  stopped run's log. The table above gives the record on commit 493e687
  (``crossed/sampler_delay_ss_cold``).
- **dco code choice:** the bench scaled its period law by the corner's name (``CORNER_PERIOD``
  in ``benches/dco.py``), so at a crossing the fine sweep and the proportional base landed away
  from 4.4 and 4 GHz (the sweep up to 4.83 GHz at ss low RC, the base up to 4.51 GHz at ff
  hot), and the gap check's first codes
  missed the band, which cost ff hot three further transients. The bench now runs codes 0/0,
  32/32 and 63/63 in a short first transient and bends the law through them
  (``anchored_law`` in ``orx8/dco.py``). Replayed on the waves of the old ff hot run with
  doubled wire loads, the bent law is within 1.1 % at every gap-check code, so the gap check
  keeps 2 % of room and no crossing needed a further transient. The bench took 281 to 419 CPU s
  a condition in these runs, three at a time on a shared machine (ff hot: 347 and 373 s, was
  472 and 501 s).

The lane and the model at the crossings
---------------------------------------

The ``lane`` bench first measures the blocks at the crossing, trains the RTL on the model
built from them and then runs the transistor lane from the lock state that the RTL found,
now with the front end's slow nodes at the state under data (see "Later runs").
Before the fixes below, it stopped in its model part at two crossings. Neither was a fault of
the circuit: the LA's loop bias is a resistor into a diode, the ring's reference is a current
source into a diode, and the LA inputs are held by the limiting deck, so no bias can rest at
zero current. The attempts are in ``doc/failures.rst``.

- **Limiting deck at ss cold:** the deck's gmin steps start from 0 V, and one of them met a
  zero pivot at ``xla.st1n`` and the source ``binn`` ("singular matrix"). ngspice raised gmin
  and finished both sweeps, with 0.537 V at either end, but the harness stops on that line.
  The deck now seeds every LA node and both outputs with ``.nodeset`` from the front end's own
  operating point at the same crossing, which is the deck's solution at zero input. The
  sweeps then agree with the unseeded ones to 3 nV, except 67 uV at the first point of the
  fine sweep, inside ngspice's relative tolerance on a 0.43 V node.
- **Ring operating point at ff hot low:** the model's second ring run, at code (40, 1), lost
  ``iref`` in gmin and source stepping ("trouble with node iref"), while its first run, at
  (39, 41), found it. Plain Newton from the ``iref`` nodeset gives ``iref`` 0.3014 V and
  ``iring`` 0.2781 V. A transient of the same deck with every supply and the reference
  ramped from 0 in 1 ns settles at the same two voltages within 1 ns and runs the ring at
  4.04 GHz. The model's ring decks and the proportional deck now share the dco bench's retry
  without ``noopiter`` (``run_deck`` in ``orx8/dco.py``).
- **DCO table at ff hot low:** with the operating point mended, the model's second training
  pass ended in CAL_FAIL, because the first ring run read (39, 41) at 4.026 GHz, above the
  table's 4.016 GHz at (39, 32), although fine units lower the frequency. A coarse unit
  switched off leaves its plates some 60 mV below ground, they return through the bleed
  resistors with a time constant near 0.7 ns, and until then the ring at ff and 100 C runs
  slow. The table's climb switched 8 units off before each code and read it one period
  later. The climb now runs from its fastest code down in frequency, so that each jump
  switches units on, and the one jump that switches coarse units off waits 2 ns
  (``PLATE_SETTLE`` in ``orx8/blocks.py``). At ff hot low the climb codes now read 15 to
  31 MHz faster, (39, 32) gives 4.040 GHz, and both passes lock at (40, 26) and (40, 27).
- **Table windows at ff high RC:** the lane then stopped in the table's run at ff high RC on
  "no whole clock period between 9.2644e-09 and 9.5824e-09 s". The run lays out its windows
  with the period law of the corner's name, and at ff devices with C 15 % high the ring runs
  13 % slower than the ff law (284 ps at (36, 63) against 252 ps). A window of 1.2 law periods
  with the 5 % layout margin held 318 ps, and with four taps and both edges a window must be
  an eighth longer than the real period to hold a whole one. The windows of the table and the
  proportional deck now hold 1.5 law periods, which covers a ring up to 37 % slower than its
  law.

The table changes move the model at tt. ``signoff sim signoff/orx8.toml model --corner tt``
on the final code gave the figures below, against ``doc/runs/model_tt.csv`` before the
changes. The climb codes read up to 12 MHz faster at tt, the codes nearest 4 GHz moved by
0.3 to 4.6 MHz, and the proportional steps by at most 0.35 MHz. The lock codes (29, 24), the
model's eye and noise did not change, and its energy moved from 0.30321 to 0.30304 pJ/bit.
The tt lane, which starts from those codes, was not run again. The blocks bench took 176 CPU s
at tt, 85 s of it in the table's ring run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (model, tt)
     - Before
     - After
   * - ``lock_time``
     - 20.249 us
     - 20.233 us
   * - ``jitter_tolerance``
     - 2 UIpp
     - 2 UIpp
   * - ``sensitivity``
     - 15.540 uA pp
     - 15.540 uA pp
   * - ``model_dco_error``
     - 0.269 MHz
     - 0.076 MHz
   * - ``search_fmax_under_flow_clock``
     - 4.104 GHz
     - 4.106 GHz
   * - lock codes
     - 29, 24
     - 29, 24

The front-end benches do not use the limiting deck or the ring decks, so the table changes do
not reach the ``frontend``, ``la_stage``, ``sampler_delay``, ``bbpd_decisions``,
``retimer_alignment``, ``divider``, ``demux`` and ``dco`` records above. The ``dco`` bench's
own retry moved into ``run_deck`` unchanged.

Decision noise and the linear agreement at the crossings
--------------------------------------------------------

``frontend`` (deck, the RC crossings through the added corners above) and ``frontend_linear``
(``--at`` as listed) were run at each crossing on the code of commit fb14881, with records
``crossed/frontend_CROSSING`` and ``crossed/frontend_linear_CROSSING`` (schematic, and the model
for the model's eyes). The noise to 6 GHz is the noise row's band, and the decision noise is
the LA output noise to 40 GHz with the sampler's own, both over the transimpedance at
100 MHz. ``model_agreement_linear`` compares the opening at the sampler
input at the data clock edges with the model's at the same instants, against our 5 %. The
best-phase eyes, which the row compared before against 20 %, are given as well.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 12 12 16

   * - Crossing
     - Zt (dBohm)
     - Noise to 6 GHz (uA rms)
     - Decision noise (uA rms)
     - Best-phase eye at 5 uA pp, transistors (mVppd)
     - Model's best-phase eye (mVppd)
     - Opening at the clock edges, transistors (mVppd)
     - Model at the same instants (mVppd)
     - model_agreement_linear (%)
   * - ss cold
     - 98.54
     - 0.665
     - 1.00
     - 398.6
     - 403.5
     - 398.7
     - 403.4
     - 1.17, met
   * - ff hot low
     - 95.94
     - 0.899
     - 1.66
     - 314.4
     - 301.6
     - 298.3
     - 301.0
     - 0.92, met
   * - ss low RC
     - 84.08
     - 1.057
     - 1.88
     - 85.6
     - 76.5
     - 75.8
     - 76.4
     - 0.84, met
   * - ff high RC
     - 114.88
     - 0.578
     - 0.89
     - 1297.4
     - 1298.2
     - 1297.3
     - 1298.2
     - 0.07, met

``model_agreement_linear`` holds at every crossing, with 1.17 % at ss cold the largest. At ff
high RC the transimpedance is high enough that the LA limits even at 5 uA pp (the model's eye
without its limiting curve would be 2,674 mVppd), so the row checks the limiting curve there, as
``model_agreement`` does. On the design before the replica common-mode target that crossing
missed at 5.50 % (Design failures, "Linear model agreement at ff high RC"). The best-phase eyes
differ by 0.06 % (ff high RC) to 10.65 % (ss low RC), under the former 20 % at every crossing.
On the present front end the decision noise fell from 3.77 to 1.88 uA rms at ss low RC and
from 3.16 to 1.66 uA rms at ff hot low, but both stay over the 1.5 uA rms of
``decision_noise``, while ss cold (1.00) and ff high RC (0.89) are inside it. The same two
crossings have the most noise to 6 GHz (1.057 and 0.899 uA rms). ``frontend_linear`` took
39 to 45 CPU s a crossing on the code of commit fb14881 (33 to 36 CPU s on commit 34e9b8b).

Not covered
-----------

Doubled wire loads at a crossing are covered only by the DCO runs, which hold the rows of
ours at wire_scale 2 as well. The lanes with doubled wire loads were not run again on this
design. ``divider`` and ``demux`` at the four crossings, and ``retimer_alignment`` at ss cold
and ff hot low, were run again on commit 3c24a59 with the steps of this design, and every row
held. signoff refuses the plain deck of ``retimer_alignment`` at the RC crossings, as it uses
no R or C of its own. ``bbpd_decisions`` at the two RC crossings is from the static flops.
