orx8 datasheet
==============

All figures are from the schematic (transistors with estimated wire loads, ideal R and C
scaled by corner), simulated in ngspice on the ASAP7 models. None is from an extracted layout,
and nothing is from the model, which is not built yet. Each table names the bench that made
it. Corners: tt 0.7 V 25 C, ss 0.665 V 100 C with R and C 15 % high, ff 0.735 V 0 C with R and
C 15 % low. "wire x2" doubles every estimated wire load (wire_scale = 2) and is recorded, not
judged.

Lane
----

See the README's table. The lane bench prints errors, bits, eye, energy and CPU time for each
corner it runs.

Front end
---------

``frontend`` bench: differential transimpedance from the photodiode current to the LA output at
the 42 uA mean, its -3 dB bandwidth, input-referred noise to 6 GHz and the closed-loop low
corner. ``frontend_powerup``: time for the offset-loop filter and the S2D reference to settle
within 2 mV after a supply ramp.

==========  ==========  ========  ===========  ==============  ===========
Corner      Zt (dBohm)  BW (GHz)  Noise (uA)   Low corner MHz  Power-up us
==========  ==========  ========  ===========  ==============  ===========
tt          89.5        10.03     1.03         0.143           13.5
ss          83.0        6.89      1.28         0.050           17.9
ff          92.7        13.22     1.03         0.408           10.2
tt wire x2  90.0        10.51     0.957        0.151
ss wire x2  83.5        7.08      1.20         0.059
ff wire x2  93.2        14.05     0.947        0.391
==========  ==========  ========  ===========  ==============  ===========

``la_stage`` bench (each block loaded by the next, gain at 100 MHz and bandwidth):

======  =================  =============  ==============  ==============
Corner  TIA                S2D            LA stages 1, 2  LA stages 3, 4
======  =================  =============  ==============  ==============
tt      54.8 dBohm, 10.9   7.9 dB, 31     13.6 dB, 61     13.6 dB, 41
ss      55.9 dBohm, 7.3    6.2 dB, 29     10.7 dB, 52     10.7 dB, 35
======  =================  =============  ==============  ==============

(bandwidths in GHz). The wire x2 rows, the power-up times and the ``la_stage`` table were run
on the LA before its loop bias was reworked (see the design failures); the signal path is
unchanged, and the reworked LA gave power-up times of 7.8, 13.0 and 5.3 us for the filter
nodes. The LA output common mode at rest is 0.452, 0.434 and 0.475 V at tt, ss
and ff.

DCO
---

``dco`` bench, one code-stepped transient a corner. Both fine ends are run for each coarse code
that can reach 3.5 to 4.5 GHz, the corner codes give the range, and fine codes 20 to 43 run at
the coarse code nearest 4.4 GHz. The tt row is from ``signoff sim``; the others from the same
bench script run by hand with the corner's header.

==========  ============  ==============  ===============  ===============  ==========
Corner      Range (GHz)   Mid code (GHz)  Fine step (MHz)  Prop step (MHz)  Quad. (ps)
==========  ============  ==============  ===============  ===============  ==========
tt          2.978-6.202   4.209           2.49             10.97-11.28      0.18
ss          2.511-5.301   3.506           2.81             11.33-11.49      0.38
ff          3.347-6.781   4.727           2.37             11.68-11.82      0.77
tt wire x2  2.979-5.264   3.913           1.48             9.67-9.90        0.86
ss wire x2  2.501-4.499   3.277           1.63             9.77-9.84        0.39
==========  ============  ==============  ===============  ===============  ==========

All four proportional steps (up and dn of each lane) have the intended sign at every corner.
At ff the fine sweep landed at 4.47 to 4.51 GHz, which overstates the step at 4.4 GHz. At ss
with doubled wire loads it landed at 4.25 to 4.29 GHz, which understates it.

Samplers, phase detector, retimer, divider, demux
-------------------------------------------------

============================================  =====  =====  =====  ===========================
Figure                                        tt     ss     ff     Bench
============================================  =====  =====  =====  ===========================
Sampler offset, abs(mean) + 3 sigma (mV)      15.8   17.1   15.4   ``sampler_offset``, 100 seeds
LA residual offset, abs(mean) + 3 sigma (mV)  4.5    5.4    4.2    ``la_offset``, 100 seeds
Sampler clock to q, 10 mV input (ps)          29.4   38.4   24.2   ``sampler_delay``
Phase detector errors (all cases)             0      0      0      ``bbpd_decisions``
Retimer errors, clk90 to q max (ps)           0, 36  0, 48  0, 29  ``retimer_alignment``
Divider errors, clk270 to clk2g (ps)          0, 40  0, 55  0, 32  ``divider``
Demux errors, clock to q (ps)                 0, 43  0, 59  0, 34  ``demux``
============================================  =====  =====  =====  ===========================

Power at tt
-----------

Block figures from their own benches at tt (schematic). The lane's own supply figure is in the
README.

=================  ===========  ===========
Block              Budget (mW)  Measured mW
=================  ===========  ===========
TIA                1.0          0.973
S2D                0.8          0.271
LA                 2.5          0.798
Bias               ..           0.035
Samplers (4)       0.3          0.062
Phase detector     0.6          0.040
Retimer            ..           0.020
DCO ring           0.6          0.228
Clock buffers (8)  0.8          0.064
Divider            0.4          0.024
Demux (4)          0.5          0.026
=================  ===========  ===========
