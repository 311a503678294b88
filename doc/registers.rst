rx_digital ports and registers
==============================

rx_digital is the synthesised logic of the receive slice. It captures the eight demux bits on
the falling edge of clk2g, hands a word of 16 data and 16 edge bits to clk500, closes the
integral path of the clock recovery through the fine bank, and trains the DCO against the
125 MHz reference. Everything except the capture and the frequency counter runs on clk500.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 6 8 56

   * - Port
     - Dir
     - Width
     - Meaning
   * - clk2g
     - in
     - 1
     - DCO/2
   * - clk500
     - in
     - 1
     - DCO/8, word clock
   * - ref125
     - in
     - 1
     - reference, asynchronous to the DCO
   * - rst_n
     - in
     - 1
     - asynchronous reset, low active
   * - dm_d0_odd, dm_e90_odd, dm_d180_odd, dm_e270_odd, dm_d0_even, dm_e90_even, dm_d180_even, dm_e270_even
     - in
     - 1 each
     - demux outputs, in this time order within a clk2g cycle, half a UI apart
   * - reg_addr
     - in
     - 6
     - register address, on clk500
   * - reg_wdata
     - in
     - 16
     - write data
   * - reg_write
     - in
     - 1
     - one clk500 cycle a write
   * - reg_rdata
     - out
     - 16
     - read data, registered
   * - coarse
     - out
     - 63
     - coarse bank, thermometer, bit i high when code > i
   * - fine
     - out
     - 63
     - fine bank, thermometer
   * - prop_en
     - out
     - 1
     - proportional path enable
   * - rx_data
     - out
     - 16
     - data word, bit 0 first
   * - rx_edge
     - out
     - 16
     - edge samples, rx_edge[i] between rx_data[i] and rx_data[i+1]
   * - rx_valid
     - out
     - 1
     - a new word every clk500 cycle once words flow
   * - locked
     - out
     - 1
     - training state is LOCKED

rx_edge[15] lies between rx_data[15] and bit 0 of the next word. A word holds the bits that the
demux sends on four clk2g rising edges, starting with the edge after the one that clk500 rises
with. There is no other framing. Units switched on
add load and lower the DCO frequency, so code 0 is the fastest.

reg_rdata is valid on the clk500 edge after reg_addr has been held for one edge. A write takes
effect on the edge that samples reg_write.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 8 66

   * - Addr
     - Name
     - Access
     - Bits
   * - 0x00
     - CONTROL
     - rw
     - [0] restart, [1] prbs_select (0 PRBS7, 1 PRBS31, reset 0), [2] prbs_clear; [0] and [2] read 0
   * - 0x01
     - STATUS
     - ro
     - [2:0] state, [5:4] fail_reason, [6] prbs_sync, [7] reference present, [11:8] retry count
   * - 0x02
     - COARSE_CODE
     - ro
     - [5:0] coarse code
   * - 0x03
     - FINE_CODE
     - ro
     - [5:0] fine code
   * - 0x04
     - FREQ_COUNT
     - ro
     - last completed count
   * - 0x05
     - PRBS_ERRORS
     - ro
     - error count, saturates at 65535
   * - 0x06
     - TARGET
     - rw
     - target count at k = 8, reset 4096, saturates at 4096
   * - 0x07
     - RATIO
     - ro
     - fine codes per coarse step, unsigned with 4 fraction bits
   * - 0x08
     - RECENTRES
     - ro
     - hitless re-centrings since reset, saturating
   * - 0x09
     - LOCK_LOSSES
     - ro
     - returns to COARSE from LOCKED since reset, saturating
   * - 0x0A
     - INTEGRAL_SHIFT
     - rw
     - [3:0] integral gain, reset 8

Unused addresses (0x0B to 0x3F) and unused bits read 0.

=====  ========  ===========
Value  state     fail_reason
=====  ========  ===========
0      COARSE    none
1      FINE      range
2      TRACK     retries
3      LOCKED    reference
4      CAL_FAIL
=====  ========  ===========

Writing 1 to restart sends training to COARSE from any state, CAL_FAIL included, and clears
the retry count and fail_reason. prbs_clear clears the error count and drops PRBS sync.

A TARGET write above 4096 stores 4096, and TARGET reads back the value in force. The logic is
clocked by the DCO it trains, and the flow times it for a 4.5 GHz DCO, which leaves 5 % of
margin over the highest frequency that training may visit (4.285 GHz). The climb stops at the
first code that reaches the target, and one climb step of 4 coarse codes is at most 6.8 % of
the frequency between 4 and 4.3 GHz in the tables of all three corners, so a target of 4.0 GHz
keeps the climb within about 4.28 GHz. A DCO that can't reach the target ends its climb at
code 0, below the target. Lower targets are taken as written. The logic bench fails every case
whose DCO visits more than 4.285 GHz.

Frequency counter
-----------------

The counter counts clk2g cycles between two synchronised rising edges of ref125 that are 2^k
reference periods apart. Both ends of the window go through the same two-flop synchroniser,
so their delays cancel and every reading is within one count of the true count for any phase
of the reference. One count is one clk2g cycle.

=====  ====================  =================  =================
k      Window                Count at 4 GHz     One count
=====  ====================  =================  =================
5      32 periods, 256 ns    512 (TARGET / 8)   7.8 MHz, 1950 ppm
8      256 periods, 2.05 us  4096 (TARGET)      0.98 MHz, 244 ppm
=====  ====================  =================  =================

A request starts counting at the first reference edge after it reaches clk2g, so a k = 8
measurement takes 2.05 to 2.07 us. The count saturates at 65535. With no reference edge for
2048 clk2g cycles (1.02 us at 4 GHz, 1.28 us at 3.2 GHz) the reference is reported missing.

Training
--------

The sequencer follows the rules of the note *Training sequencer*. The figures that the logic
fixes are listed here.

- Codes settle for 8 clk500 cycles after every change before a count is requested.
- COARSE counts at k = 5. From coarse 63 it climbs 4 codes at a time while the count is below
  TARGET / 8, then bisects the last step in two counts and keeps the code whose count is
  nearer the target (the faster one on a tie). Code 63 reading above the target, or code 0
  below it, ends in CAL_FAIL (range).
- FINE counts at k = 8. The search keeps a bit while the count is at or above TARGET, so it
  ends on the slowest code that still reaches the target. A result below 8 means the coarse
  bank carries too much load, so coarse steps one code down (faster) and FINE runs again. A
  result above 55 means too little, so coarse steps one code up. A second result outside
  8..55, or a coarse code already at its end, is a return to COARSE.
- RATIO is measured at the end of FINE. The first two search steps are at fine 32 and at fine
  16 or 48, which gives the counts for 16 fine codes. One more k = 8 count at fine 32 and
  coarse one code faster (slower at code 0) gives the counts for one coarse step. RATIO is
  256 times the coarse step (clamped at 255 counts) over the 16-code difference, and reads
  65535 when that difference is 0.
- TRACK raises prop_en and starts the integral path. It moves to LOCKED at the end of a k = 8
  count that is within TARGET / 2048 (2 counts at 4096) of the target, with the fine code in
  8..55 and the last window of 4096 phase decisions balanced, meaning that ups and dns
  differ by at most 1024. After 12,500 clk500 cycles (25 us) in TRACK it returns to COARSE.
- LOCKED counts at k = 8 without a break and returns to COARSE when the count is more than
  TARGET / 512 (8 counts at 4096) from the target. When the fine code leaves 8..55, coarse
  moves one code and fine moves by RATIO rounded to a whole code the other way, on the same
  clk500 edge. If that would leave fine outside 8..55, or coarse is at its end, the state
  returns to COARSE instead.
- Each return to COARSE adds one to the retry count, and the third ends in CAL_FAIL (retries).
  The count clears after 500,000 clk500 cycles (1 ms) in LOCKED.
- A missing reference ends in CAL_FAIL (reference) from any other state, 1.0 to 1.3 us after
  the last edge depending on the DCO frequency. CAL_FAIL keeps the codes and holds until a restart.

On an ideal DCO law with the target at coarse 32, the unit testbench locks 19.8 us after reset:
11 counts at k = 5, 7 at k = 8 in FINE and one in TRACK. The FINE retry adds 6 counts at k = 8
(12.4 us).

Loop filter
-----------

Each word gives 16 phase decisions, the last of them with bit 0 of the next word. For a
transition D(n) != D(n+1) with edge sample E between them, up = E xor D(n) and
dn = E xor D(n+1). The integrator adds ups minus dns every word. When it reaches
+2^INTEGRAL_SHIFT the fine code goes down one code (faster) and the integrator drops by the
same amount, and at -2^INTEGRAL_SHIFT the fine code goes up one code. The fine code stops at 0
and 63. The integrator starts from zero at TRACK and is held at zero while prop_en is low.

At the reset value of 8 an overflow needs 256 net decisions. With every decision the same way
(16 a word) the fine code slews one code in 32 words, about 39 MHz/us at 2.5 MHz a code, far
above any drift, while the integral path adds about 2 % of one proportional step of phase
over its three-word latency, so the loop stays dominated by the proportional path. A
200 ppm offset (0.8 MHz) needs a third of a fine step and is carried by the proportional
path (±11 MHz) between overflows. The fine code then dithers between neighbours and the
balance window sees at most about 2^(INTEGRAL_SHIFT + 1) of imbalance, inside the 1024 limit
for values up to 9.

PRBS checker
------------

The checker takes rx_data bit 0 first and predicts each bit from the previous 7 (PRBS7,
x^7 + x^6 + 1) or 31 (PRBS31, x^31 + x^28 + 1). Out of sync it predicts from the received bits,
and it takes sync after 4 words in a row with no mismatch from a non-zero state. In sync the
prediction runs free, so each wrong bit is counted once. Sync drops after 4 words in a row
with errors, or when prbs_select changes. Errors are counted only in sync. PRBS sync is a status,
never a lock condition.

Clock crossings and reset
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Signal
     - Crossing
     - Method
   * - demux bits
     - into clk2g
     - captured on the falling edge
   * - word (32 bits)
     - clk2g to clk500
     - fixed phase, see below
   * - clk500 level
     - into clk2g
     - two-flop synchroniser, falling edge
   * - ref125
     - into clk2g
     - two-flop synchroniser
   * - count request and k
     - clk500 to clk2g
     - request synchronised, k held with it
   * - count result
     - clk2g to clk500
     - acknowledge synchronised, result held with it
   * - reference present
     - clk2g to clk500
     - two-flop synchroniser

clk500 comes from a ripple divider and rises 30 to 60 ps after every fourth rising edge of
clk2g. The deserialiser samples clk500 as a level on the falling edge of clk2g and loads its
hold register on the falling edge just after clk500 rises. The word is then still for about
1.75 ns before clk500 takes it and changes about 200 ps after. After a count request drops,
the request side waits for four clk500 cycles of low acknowledge before the next request, so
a window that closes just as a request is withdrawn is never read as the next result.

rst_n resets every flop at once and is released through a reset synchroniser in each domain
(clk500, rising clk2g and falling clk2g). Every flop that reaches an output has a reset value,
and the reset test checks that no output bit is X or Z after reset. After reset the codes are
coarse 63 and fine 32, prop_en is low and the state is COARSE.
