.. ==========================================================================
.. hr_search.rst   hr_search trim logic datasheet
.. ==========================================================================

hr_search trim logic
====================

1. Description
--------------

hr_search trims the two 5-bit capacitor arrays of the high-pass path (C1
through h1_code, C2 through h2_code) so that the blocker at 3f1 cancels at
OUT. Firmware loads the model's code pair for the band state into H1 and
H2, the settling waits into WAIT_STEP and WAIT_MODE, and then writes CTRL
with hr_en, hr_band and start. From then on the search runs by itself
against a baseband power detector. It asks for a reading with meas_req,
takes the answer on meas_valid and keeps the code pair with the lowest
reading. The reading is the detector's power at 3f1 with the wanted signal
absent.

The H path has four band states, 0 for the lowest f1 to 3 for the highest,
selected by the two bits of hr_band (bit 0 drives the analog pin hr_band0
and bit 1 drives hr_band1). Firmware sets the state from the LO plan
(band_for and BAND_EDGES_HZ in goshrx/model.py), and the search never
changes it.

The search steps H1 and H2 in turn by one LSB from the best code so far.
Each array keeps a direction, which is reversed after a reading that is
worse than or equal to the best. Only a strictly lower reading moves the
best code, so a tie keeps it. A step that would leave 0 to 31 is not tried.
When neither array improves in either direction, the four diagonal pairs
are tried. A diagonal is reached by one step of H1 and then one step of H2,
with a settling wait after each step and one reading at the diagonal
point. A rejected trial returns to the best code by single-LSB steps. The
search stops when all eight neighbours of the best code have failed, or
after 64 readings (the first reading, at the start code, included). It
then holds the best code on h1_code and h2_code with done set.

A reading is requested only after a settling wait. The wait is WAIT_MODE
after a CTRL write that changes hr_en or either bit of hr_band (the write
that starts the search included) and WAIT_STEP after every code step. The
first reading also waits WAIT_STEP after the start, because H1 and H2 may
have been written just before it. meas_valid is taken only while the
search waits for the answer to its own request, and any other pulse is
ignored.

The logic is synchronous to clk (50 MHz) with an asynchronous active-low
reset. It contains 121 flip-flops and reads in Yosys (read_slang) and in
Icarus. rtl/hr_search.sv holds the registers, rtl/hr_search_core.sv the
search and rtl/hr_search_wait.sv the settling counter used for both waits.

2. Ports
--------

The table lists the ports of hr_search.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - clock, 50 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - reg_addr
     - in
     - 3
     - register address
   * - reg_wdata
     - in
     - 8
     - register write data
   * - reg_write
     - in
     - 1
     - write strobe, one clock
   * - reg_rdata
     - out
     - 8
     - register read data, combinational from reg_addr
   * - meas_req
     - out
     - 1
     - one-clock pulse from a flip-flop when the codes have settled and a
       reading is wanted
   * - meas_valid
     - in
     - 1
     - one-clock pulse when meas_power holds the reading of a measurement
       begun after the last meas_req
   * - meas_power
     - in
     - 24
     - baseband power at 3f1, unsigned, linear in power
   * - hr_en
     - out
     - 1
     - rejection enable to the analog core
   * - hr_band
     - out
     - 2
     - band state to the analog core, bit 0 to hr_band0 and bit 1 to
       hr_band1
   * - h1_code
     - out
     - 5
     - C1 array code
   * - h2_code
     - out
     - 5
     - C2 array code
   * - busy
     - out
     - 1
     - search running
   * - done
     - out
     - 1
     - search finished, held until the next start

Every output comes from a flip-flop except reg_rdata and busy, which is
decoded from the state register.

3. Registers
------------

The registers are 8 bits wide and are listed below. Writes to CTRL, H1 and
H2 are ignored while busy is set. A write to WAIT_STEP or WAIT_MODE is
taken at any time and applies from the next wait.

.. list-table::
   :header-rows: 1
   :widths: 7 14 10 10 59

   * - Addr
     - Name
     - Access
     - Reset
     - Fields
   * - 0
     - CTRL
     - R/W
     - 0x00
     - [0] hr_en, [2:1] hr_band, [3] start (write 1 to start a search,
       reads 0)
   * - 1
     - H1
     - R/W
     - 0x00
     - [4:0] written as the start code, read as the present h1_code
   * - 2
     - H2
     - R/W
     - 0x00
     - [4:0] written as the start code, read as the present h2_code
   * - 3
     - WAIT_STEP
     - R/W
     - 50
     - wait after a code step, in clocks (0 to 5.1 us)
   * - 4
     - WAIT_MODE
     - R/W
     - 64
     - wait after a change of hr_en or of a bit of hr_band, in units of
       16 clocks
       (0 to 81.6 us)
   * - 5
     - STATUS
     - R
     - 0x00
     - [0] busy, [1] done, [2] the last search ended on its 64th reading
   * - 6
     - READINGS
     - R
     - 0x00
     - [6:0] readings taken by the last search
   * - 7
     - reserved
     - R
     - 0x00
     - reads 0

The reset values give 1.0 us after a code step and 20.48 us after a mode
change, so a search can be started straight after reset.

4. Search sequence
------------------

A search runs through the steps below.

1. The CTRL write with start set latches hr_en and hr_band, sets busy,
   clears done, STATUS[2] and READINGS, and loads the mode wait if hr_en or
   hr_band changes.
2. After WAIT_STEP, and after the mode wait if it runs, meas_req is pulsed
   and the answer is taken as the reading at the start code.
3. The next move is chosen from the best code. The array whose turn it is
   moves first in its own direction and then in the other one. The other
   array follows in the same way, and then the diagonals in the order
   (up, up), (up, down), (down, up), (down, down) for (H1, H2). A move already tried
   from the best code, or one that leaves 0 to 31, is skipped.
4. Each step changes one array by one LSB and is followed by WAIT_STEP
   clocks. meas_req is pulsed WAIT_STEP + 2 clocks after the last step of
   a trial.
5. A reading below the best makes the trial code the best code, and the
   move back counts as tried, because its reading is already known to be
   higher. Any other reading marks the move as tried, reverses that
   array's direction after a single-array move, and returns to the best
   code.
6. The search ends when no move is left or when the 64th reading has been
   taken. It returns to the best code if a trial was rejected, then
   clears busy and sets done.

A trial costs one reading and at most four steps, so a search takes at
most 64 x (4 x (WAIT_STEP + 2) + detector time + 4) clocks after its first
wait.

4.1 Band change
~~~~~~~~~~~~~~~

A change of band state follows the steps below.

1. Firmware waits for busy to clear, because a CTRL write while busy is
   ignored, the band field included.
2. H1 and H2 are written with the model's code pair for the new state.
3. CTRL is written with hr_en, the new hr_band and start. A changed band
   bit loads the mode wait, so the first reading follows WAIT_MODE.

The band may also be written without start when the LO is retuned. That
write loads the mode wait, and a search started before the wait has run
out takes its first reading after the rest of it. Rewriting the same band
does not load the wait again.

5. Rules
--------

Each rule below comes from a case of the design review (section 2), and
the last column names what holds it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Rule
     - Reason
     - Held by
   * - The reading is taken on a test tone (or blocker) at 3f1 with the
       wanted signal absent, and the cocotb testbench computes its readings
       under the same condition.
     - A reading that holds the wanted signal rewards cancelling it. From a
       perfect null with equal wanted and blocker, two H2 steps lower the
       reading from 0.563 to 0.459 while rejection falls to about 6 dB.
     - the testbench's reading (section 6)
   * - Each reading answers a measurement request that the search sends
       after a programmable settling wait, longer after a change of hr_en or
       hr_band than after a code step. valid answers only a measurement
       begun after its request, and the testbench delivers delayed readings.
     - Bias may take up to 20 us (1000 clocks at 50 MHz) to settle. A first
       reading taken at 77 % of the final H gain stores a false near-null,
       and the search then stops at its start code with about 10 dB.
     - WAIT_STEP, WAIT_MODE and the request check of the testbench
   * - Before stopping, the search tries both directions of each array and
       the four diagonal pairs, each reached by single-LSB steps.
     - With 45 degrees of lead, an error of 0.06 + j0.18 against g_sub is
       made worse by every single step, while H1 up with H2 down gives 0.07,
       about 9 dB better. A single-axis search stops there at 14.4 dB.
     - step 3 of the sequence and the diagonal starts of the testbench
   * - The cocotb testbench fails if the final code gives under 15 dB at any
       f1 or corner.
     - The trim rows try all 3 x 3 neighbours, so no row otherwise holds the
       search's own final code to the limit.
     - the testbench's 15 dB check

6. Verification
---------------

The logic bench (benches/logic.py) runs the cocotb testbench of hr_search
in Icarus and the reset test, and prints the number of cases, failures,
steps_max and reset_unknown. Its readings come from the model, so it runs
once and not at each corner.

6.1 Testbench
~~~~~~~~~~~~~

The testbench drives hr_search as firmware would and answers every
meas_req from the model. The reading is the blocker power at OUT with the
wanted signal absent, ``P = T |10^(G/20) (1 - s (1 - ratio))|^2``, where G is
gain_off_db at 3f1, ratio is the model's gain ratio at 3f1 for the codes
and band on the outputs at the request, and s is the settled part of the
H gain. The tone power T is set for each f1 and band state so that the tt
fit reads 2^22 with rejection off. The settings of the testbench are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - clock
     - 20 ns, started from the simulator (GPI clock)
   * - WAIT_STEP, WAIT_MODE
     - 50 and 64 (1.0 us and 20.48 us)
   * - H gain after hr_en rises or hr_band changes
     - s = 1 - exp(-t / 3 us), within 0.13 % of final after 20 us
   * - measurement
     - begins 2 to 8 clocks after meas_req, meas_valid 20 to 60 clocks
       after it, s taken at the middle of the measurement
   * - detector noise
     - 0.2 % of the reading plus 2 counts rms, Gaussian, saturated at
       2^24 - 1
   * - stray meas_valid
     - one pulse carrying 0 before each start, 5 to 25 clocks after every
       answer unless a request is open, and one after done
   * - writes while busy
     - H1 and H2, then CTRL three times after the first answer (hr_band
       bit 0 flipped, bit 1 flipped, and both flipped with hr_en off and
       start)
   * - random numbers
     - numpy, seeded with (1, case number)

Fits are every entry of the model's parameter table. Each fit is searched
in every band state at three f1, the two edges of the state (band_range)
and the middle, with hr_band set to that state. An edge shared by two
states is therefore searched in both. Each fit, state and f1 is searched
from the tt fit's pair (what firmware holds), the fit's own pair, that tt
pair moved by 4 LSB up and down in each array, the corner of the code
square farthest from the fit's own pair, and, where the map has one, a
diagonal start. A diagonal start is a code where every single step reads
at least 1 % higher while a diagonal reads at least 5 % lower, and the
strongest such code of the map is used. The case of section 5 is also
built from the review's own figures as a plane over the code square, with
the error 0.06 + j0.18 at code (15, 16), steps of 0.131 - j0.131 for H1
and 0.14 for H2, and a rejection of ``-20 log |ratio|`` (14.4 dB at the
start). Starts that coincide are searched once.

The band walk searches the tt fit at the middle f1 of each state, from the
tt pair, in the state order 0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0 with no
reset between searches and hr_en held on. Every change from one state to
another is thus met once. For the 2nd, 4th and every later even change
the band is written alone 512 clocks (half the mode wait) before the
start, as it is on an LO retune, so the search must wait for the rest of
the mode wait.

A case fails if any of the following is seen:

- rejection at the final code under 15 dB (rejection_map of the case's own
  fit at its f1),
- more than 64 readings, or READINGS or the answered requests differing
  from the requests,
- a code step of more than one LSB, a wrap of 0 to 31, or a code that moves
  during a measurement,
- a request sooner than WAIT_STEP after a code change or WAIT_MODE after
  hr_en rises or hr_band changes,
- hr_en or hr_band changing while busy, or hr_band at a request differing
  from the case's state,
- done not rising within 16 WAIT_MODE + WAIT_STEP + 16 + 64 (4 (WAIT_STEP
  + 3) + 76) clocks of the start,
- STATUS, H1, H2 or CTRL wrong after done, or STATUS[2] differing from a
  search of 64 readings,
- CTRL other than 0 after a reset,
- a diagonal start that the search does not leave.

The settling hazard is shown apart. The tt fit at 1.0 GHz is started from
the code that reads lowest at 77 % of the final H gain, once with
WAIT_MODE 64 (counted) and once with WAIT_MODE 12 (3.84 us, not counted).

6.2 Reset test
~~~~~~~~~~~~~~

The reset test (benches/logic/hr_search_reset_tb.sv) holds every input at
a known level, asserts rst_n without a clock edge, holds it over four
edges and releases it. At each of the three points it counts the unknown
bits of every output (both bits of hr_band included) and of reg_rdata at
all eight addresses. Icarus pads a port connected to a narrower net with
only a warning, so the bench fails if the build of the reset test gives
any warning.

6.3 Results
~~~~~~~~~~~

The table gives the logic bench of the clean-clone CI run of commit
e423338 on the two-bit hr_band, with the readings from the model's
four-state parameter table that tools/fit_model.py wrote at that commit
(tt, slow_cold, fast_hot and tt_sample1 to tt_sample5, plus the review's
case).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - cases (one more shown apart)
     - 657
     -
   * - failures
     - 0
     - 0
   * - steps_max
     - 64
     - at most 64
   * - reset_unknown
     - 0
     - 0
   * - lowest rejection at a final code (fast_hot, state 3, 2.0 GHz)
     - 15.2 dB
     - at least 15 dB
   * - review's diagonal cases, rejection at the final code
     - 23.0 to 59.8 dB
     -
   * - longest search
     - 9894 clocks
     -

23 searches end on their 64th reading, 20 of them from a far corner, and each
still ends at least 15 dB.

Every search of the band walk passes, and each first reading follows the
mode wait of its band change. The settling case starts at (14, 12). With
WAIT_MODE 12 it stops at (12, 8) after 22 readings with 19.3 dB, and
with WAIT_MODE 64 it reaches (9, 10) with 19.4 dB in 31 readings. The whole bench takes
about 40 s of CPU time on one core.

6.4 On the transistors
~~~~~~~~~~~~~~~~~~~~~~

The search bench (benches/search.py) runs hr_search in Icarus under cocotb
at every corner and mismatch sample, and takes each reading from one
ngspice session of the whole circuit at that corner (goshrx_lna and
goshrx_hpf1 extracted). A reading sets hr_en, the two band bits and the
code bits, solves the operating point and returns the power at the mixer
port of a small tone at 3f1 with the wanted signal absent. It is scaled so
that a gain of one from the port's EMF reads 2^20, and is answered 40
clocks after the request. WAIT_STEP is 50 and WAIT_MODE 63. Each search
starts from the model's pair of the typical fit at f1 = 0.5, 1.0 and
1.6 GHz, in the band state that band_for gives, and the bench prints the
final codes, the readings used and the rejection and wanted loss at the
final code from an AC sweep. Its figures are in the datasheet, section 6.
Because the operating point is solved at each reading, the bias has
always settled there, so the settling rule is held by the logic bench
alone.

In the CI run of commit e423338 the searches took 9 to 40 readings and
ended within 0.16 dB of the rejection rows' figure of the same corner.

