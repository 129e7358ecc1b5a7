Design notes
============

Each note records a failure met while the first cut was brought up, with its
cause and the fix. Runs are named by their ``signoff sim`` command and corner.

Input latches held too long at ss_cold
--------------------------------------

The column bench at ss_cold read row 15 in the cycle meant for row 0, so every
code failed and the search ended in fail. ``lat_open`` fell 388 ps after the
clock at the core pin, and the request reached the pins 305 ps after it, so the
latches took the next address. The close path is a NOR, a NAND and an inverter
into 25 latch enables, and its NAND pull-up and driver pull-down were small.
The clock pull-down of the NOR was widened to 1 um, the NAND pull-up on
``down`` to 2 um and the ``lat_open`` pull-down to 5 um. The bench stimulus
keeps requests 0.3 ns after the edge.

Macro bench far over its CPU time
---------------------------------

The first typical runs of the macro and wlen decks advanced about 8 ns of
simulated time a minute, so a 410 ns macro run would have taken close to an
hour, and the wlen deck spent minutes in gmin stepping for its operating point.
Three changes brought one cycle of the wlen deck from 60 s to 10 s of CPU
(15 ns with one rising edge, tt): the KLU solver in place of Sparse, a 50 ps
TSTEP in place of 20 ps (which sets the largest step), and ``uic`` with every
storage node preset, so no operating point is solved. The benches that start
from ``uic`` begin with idle or reset cycles, which settle the periphery.

Co-simulation time reversal
---------------------------

With the controller's d_cosim delay at 10 ps, each rising edge printed
"time reversal in Icarus Shim VPI", which voids a run. An output of the
controller that lies more than the model delay behind the accepted analog time
makes d_cosim cut the step, and the analog solver then backed up behind the
time that Icarus had already reached. The delay is now 200 ps, four times the
largest step, so every output is passed on directly. It also places each
request 0.3 ns after the clock at the core pin, after the latches' hold time.

Non-numbers accepted by the noise margin measure
------------------------------------------------

``alsrep.snm`` read ``nan`` in the butterfly curves as a number and printed a
noise margin of ``nan``. It now rejects every value that is not finite, and its
test on a curve with one ``nan`` passes.

Idle cycle after two short reads flagged
----------------------------------------

At ss_cold, sf_hot and fs_cold the flag bench counted a false flag in the idle
cycle that follows the two reads with both phases at 1.2 ns. The low phase
between the second short read and that cycle was also 1.2 ns, which is shorter
than the low-phase order takes at those corners (wordlines down, margin,
latches open, then precharge), so the latches never opened and the core
repeated the short read, whose SAE could not rise. The flag was right for
what the core did, but the request was lost, which is outside the specified
minimum low phase. The flag bench now keeps the low phase after the last
short read nominal, and the stale-SAE case between the two short reads is
unchanged.

Out of memory with eight parallel core runs
-------------------------------------------

One flag run at ff_hot was killed by the kernel when ten core simulations ran
at once, because each holds about 2.7 GB. The Makefile bounds the parallel
runs of ``signoff run`` by memory as well as by cores (one run per 3.2 GB).

Narrower sense amplifier latch raised the offset
------------------------------------------------

To bring the read energy under 7 pJ at tt, the cross-coupled nfets of the
sense amplifier were narrowed from 2/0.3 um to 1/0.3 um. The offset sigma over
50 samples at tt rose from 9.94 mV to 15.26 mV, over the 15 mV limit
(``signoff sim signoff/alsrep.toml offset --corner tt``), so the latch devices
set most of the offset at this size. The read energy fell to 6.92 pJ (macro bench, tt,
pattern 1). The change was taken back, and the read energy stays on the
pending list, because the sense nodes and the fully discharged bitlines need
a different fix (a shorter wordline pulse or a lighter sense amplifier with
its offset held).

Column bench SAE 40 ps late at a 100 ps step
--------------------------------------------

The column bench at tt without mismatch put SAE at 1.0149 ns, where the macro
bench put it at 0.9745 ns. The clock edge at the core pin had a 10 to 90%
rise of 114 ps in the column bench and 93 ps in the macro bench, from the
same buffers and load. The column deck has few breakpoints, so a 100 ps TSTEP
left the steps across the edge coarse. At 20 ps the column bench gives SAE at
0.976 ns. The macro deck at 20 ps and at 100 ps agrees within 2 ps over its
first six cycles, so it keeps 100 ps and the column bench runs at 20 ps. The
column bench also takes real input latches, precharge circuits, sense
amplifiers and the cells of the two rows that it reads for the fifteen
columns that it leaves out, in place of lumped estimates.

Split far above its target, replica wordline lead over 10 ps
------------------------------------------------------------

Every corner calibrates to code 6 with a split of 1.2 to 1.5 V, where the plan
aims at 160 mV (CI run of commit fdbcaf2). At tt the row wordline rises 0.69 ns
after the clock, RBL crosses half the supply 40 ps later, and SAE follows
0.24 ns after that, almost all of it in the three-stage replica buffer driving
about 100 fF. A 16-cell bitline of about 30 fF discharges fully in that time,
so the first trial at code 7 passes and the guard step leaves code 6. Every
row is met, but the read energy (7.13 pJ at tt) pays for the full swing, and
the replica timing does not yet set the split as the plan intends. The
replica wordline also leads the addressed row by 13 to 21 ps (``dt_wl_ps``),
over the 10 ps intent. Both are open for the next cut of the replica buffer
and select.

Stand-alone array of the leak bench started unpreset
----------------------------------------------------

The leak bench starts from ``uic``, and the array that it simulates on its own
supply, for the array's share, had no preset, so its cells started with both
storage nodes at 0 V and settled wherever they fell. It now holds a
checkerboard from ``benches/leak_preset.inc``. At ff_hot the array's share went
from 0.087 to 0.073 nA per bit and the macro's figure from 34.34 to 34.38 nA
per bit (``signoff sim signoff/alsrep.toml leak --corner ff_hot``).

Read energy over 6 pJ after the first cuts
------------------------------------------

The breakdown by block group (see the recorded runs) showed that the replica
wordlines and the output latch enables cost more than their loads call for.
Three changes took the energy bench at tt from 7.147 to 6.601 pJ:

* The replica wordline drivers now use half the row driver (1.5/0.75 um) and
  each replica wordline carries loads of 3.78 um in place of 6.3 um. The lead
  of rwl0 over the addressed row stays at 1 to 17 ps at tt, against 6 to 17 ps
  before. Loads of 1.26 and 2.52 um let rwl0 lead by up to 35 and 29 ps.
* The output latch enable and set and reset gates were narrowed (the enable
  pull-ups from 1.68 to 0.64 um, the data pull-ups to 1.0 um, the dout
  driver to 1.68/0.84 um), which cut the output latches from 1.48 to 1.15 pJ
  and delays dout by about 40 ps at tt.
* The rbl load of a sense amplifier input added 0.03 pJ.

The 6 pJ target is not reached. At tt the low bitline is already at 0.34 V
when SAE crosses half the supply, and below 0.1 V 100 ps later, so a read
wordline reset once SAE has fired cannot save more than about 0.1 pJ and was
not built. The remaining energy is in loads that the present wire estimates
and the drawn precharge fix: the full bitline swing (1.1 pJ), the sense
amplifier nodes (1.4 pJ, see the note on the narrower latch), pch_b, lat_open,
pd_clk and oen (1.1 pJ) and SAE. A further cut needs SAE earlier together with
the wordline reset, which moves the split at every corner (energy bench, tt,
commit b3a9779).

Replica bitline lighter than a bitline
--------------------------------------

rbl carried the cells, the precharge and the 10 fF wire estimate of a bitline,
but not the sense amplifier input gate (2/0.5 um) that every bitline has, so
once the replica path sets the timing it would fire early. The replica buffer
now holds one sense amplifier input on rbl, with its drain precharged and its
tail off as in a real amplifier before SAE, so the column bench gets it too.
The dummy driver's 4 um pull-down drain stands for the write driver's 1.5 um
one. SAE moved from 1.028 to 1.033 ns after the clock at tt (mean of four
reads, energy bench).

Standby leakage by block group
------------------------------

The leak bench prints each group's share of the idle current from the core's
supply meters. At ff_hot (commit 7e5f163 with the meters added,
``signoff sim signoff/alsrep.toml leak --corner ff_hot``):

.. list-table::
   :header-rows: 1

   * - Group
     - nA per bit
   * - decoder
     - 11.56
   * - replica
     - 6.75
   * - input
     - 6.08
   * - write
     - 4.39
   * - clock
     - 4.33
   * - sense
     - 1.05
   * - flag
     - 0.46
   * - output
     - 0.27
   * - array
     - -0.50
   * - total
     - 34.38

No group draws more than 3 uA at ff_hot, and the largest are those with the
widest devices held off (16 row drivers, eight replica drivers, 25 latches and
32 write pull-downs). No static path was found. The array group returns
128 nA to the supply in standby, and its cause is not yet known. The leak bench
was not run at tt, which would separate subthreshold current from any path
that does not scale with temperature.
