Design review
=============

The plan was read by reviewers who had no part in it, with only the specification, the plan,
the locked limits and the kit notes. They worked concrete cases through it by reading and
arithmetic. A second reading of the plan and the specification added cases 11 to 15. Each
fault was checked against the plan before it was fixed, and no limit was eased. The last
column names the run or test that covers the fix, or the ``signoff/pending`` row that stands
for it while the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bandwidth was budgeted as if the stages were one pole, and the trace had no length, so
       the front end reached only 4.8 GHz before the photodiode, trace and pad.
     - serious
     - Channel fixed at 50 ohm and 6 ps (120 fF). Bandwidth budgeted as the product of the
       responses, with the photodiode, trace and pad in the TIA's.
     - ``frontend`` bench at ss (row ``bandwidth``); wire_scale 2 recorded in the datasheet
   * - 2
     - The offset loop's 1 MHz was its filter corner, so the closed-loop low corner was 23 to
       46 MHz and a 31-bit PRBS31 run drooped by half. The S2D average had no corner.
     - serious
     - Closed-loop low corner of the offset loop and the S2D average at most 0.5 MHz, loop
       gain 150, filter near 3 kHz, sense amplifier behind the filter resistor.
     - ``frontend.low_corner_mhz`` at every corner (own row ``offset_loop_low_corner``)
   * - 3
     - The coarse search could end a whole coarse step from the target, beyond the fine range,
       and the retrain repeated the same search forever.
     - serious
     - Nearer of the two codes, fine range 2.5 coarse steps, one FINE retry after a coarse step,
       every return to COARSE counted.
     - pending: ``logic_bench`` (logic not built)
   * - 4
     - Lock waited for PRBS sync, so payload that is not PRBS could never stay locked.
     - serious
     - Lock from frequency, guard band and balanced up/dn. PRBS sync is a status only.
     - pending: ``logic_bench`` (logic not built)
   * - 5
     - A count of clk500 cycles was coarser than the fine step, so FINE ended inside the
       counter's quantisation.
     - minor
     - The counter reads the last fraction of a DCO/32 period in clk2g cycles (0.98 MHz a count).
     - pending: ``logic_bench`` (logic not built)
   * - 6
     - Neither planted circuit fault was sure to fail: the model read the proportional step at
       the DCO's ports, and la_offset could settle on the balance point of a reversed loop.
     - serious
     - The model measures the proportional step through the phase detector. la_offset settles
       from a perturbed start. The dco bench prints each step signed, intended direction
       positive.
     - ``dco`` bench (``prop_up_a_mhz`` ... signed); ``la_offset`` settles each sample from a
       kick; fault ``bbpd_up_dn_swapped`` fails ``bbpd_function``; pending: the reversed-loop
       fault and the model's measured sign
   * - 7
     - The proportional and fine steps had no margin at ss, because both scale with the
       capacitors' spread and the ring's own V/I.
     - serious
     - Budgets carry both spreads. Most of each ring node's capacitance is designed.
     - ``dco`` bench at ss and ff (rows ``dco_fine_step``, ``dco_proportional_step``)
   * - 8
     - With doubled wire loads the top of the ss range fell under 4.4 GHz.
     - minor
     - Coarse range re-centred to 3.2 to 5.6 GHz at tt.
     - ``dco`` bench at ss with wire_scale 2, recorded in the datasheet
   * - 9
     - The lane set only the offset-loop capacitors, so the S2D reference started a half swing
       away and the lane failed from the bench, not the circuit.
     - serious
     - Offset-loop and S2D reference nodes set by .ic, photocurrent at its mean through the
       start delay.
     - ``lane`` bench prints both at the first compared bit and fails beyond 2 mV
   * - 10
     - The CPU table did not close (about 700 DCO codes a corner).
     - minor
     - One code-stepped DCO transient a corner with a stated reduction.
     - ``dco`` bench CPU time, whole sign-off run time in the datasheet
   * - 11
     - The four sampler streams change a quarter DCO cycle apart, and all four demuxes sample
       them on the same clk2g edge, so one stream can slip a cycle and pair edges with the
       wrong data while the data bits still compare.
     - serious
     - A retimer brings all four streams to clk90 (D0 through clk180 first), and the divider
       is clocked by clk270, so clk2g edges fall mid-way between the retimer's changes.
     - ``lane.edge_errors`` (own row ``edge_order``)
   * - 12
     - The coarse search runs the logic from the DCO it is searching, up to about 4.4 GHz at
       ss after the first step, while the logic is timed for 4 GHz.
     - serious
     - Every frequency the search can visit must be inside the signed-off period (see the
       training note).
     - pending: flow and ``logic_bench`` (logic not built)
   * - 13
     - A 3 kHz filter with capacitors to ground leaves the filter nodes far below the LA common
       mode for tens of microseconds after power-up, so the sense pair is off when TRACK starts.
     - serious
     - Filter capacitor between oc_p and oc_n, so the common mode follows at once. Power-up
       settling is measured.
     - ``frontend.powerup_us``; pending: lock time in the model
   * - 14
     - Re-centring the fine bank while locked went through FINE with ``prop_en`` low, losing
       about 98,000 bits, or a bare coarse step of 12,500 ppm.
     - serious
     - Hitless re-centring: coarse and the equivalent fine step in one clk500 cycle.
     - pending: ``logic_bench`` temperature-drift case (logic not built)
   * - 15
     - The retry count never cleared, so a lane that relocked twice over a month went to
       CAL_FAIL at its third disturbance.
     - serious
     - The count clears after LOCKED holds 1 ms, and a register write restarts from CAL_FAIL.
     - pending: ``logic_bench`` repeated-loss case (logic not built)
