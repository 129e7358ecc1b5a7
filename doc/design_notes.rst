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
The macro bench later moved to a 1 ns largest step. Its controller outputs
follow clock edges, where the steps are short, and none of its runs since
has printed a reversal (doc/recorded_runs.rst).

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
columns that it leaves out, in place of lumped estimates. The column bench later moved to trtol 1 with a 100 ps
step, as the macro bench runs under its bridges, which puts SAE at 0.9744 ns
at tt (doc/recorded_runs.rst). Its edges are then set by the truncation error
and not by the step limit.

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

Replica timing at this array size
---------------------------------

The replica path cannot set the bitline split of a 16-row array, so the
calibration has nothing to trim. In a read at tt the addressed wordline
rises 0.69 ns after the clock, RBL crosses half the supply 30 to 39 ps after
it, and SAE rises 242 ps after RBL, almost all of it in the replica buffer
(macro bench of commit 7e5f163, tt, pattern 0). The discharging bitline of
about 30 fF falls at about 6.7 mV/ps once the cell is fully on and still at
3.9 mV/ps at SAE, so it has moved about 1.1 V before the buffer even
switches. For a split of 160 mV the sense amplifier would have to fire about
40 ps after the wordline, which is a sixth of the buffer's own delay.

The code sweep of ``make code_sweep`` (doc/recorded_runs.rst) shows the
same. Going from eight replica cells (code 7) down to one (code 0) delays
SAE after the wordline from 429 to 733 ps at ss_cold and from 203 to 339 ps
at ff_hot, but codes 3 to 7 lie within 50 ps of each other at ss_cold and
25 ps at ff_hot, because RBL trips early at any code and the buffer delay
dominates. The split stays between 1.44 and 1.93 V at every code, and access
moves by 0.30 ns at ss_cold and 0.14 ns at ff_hot over the whole range.
Every code therefore passes the search, whose first trial at code 7 passes
and whose guard step leaves code 6 at every corner. The calibration only
selects among codes that all pass, and it would catch a slow corner only if
the replica cells alone set SAE.

RBL also carries less than a bitline: it has no sense amplifier gate, write
driver drain or equivalent wire. Once the replica set the timing, that
lighter load would make SAE fire early on the extracted array, so RBL must be
loaded as a bitline and c_rbl compared with c_bl on the extraction. The
160 mV target of the plan is withdrawn. A split set by the replica would
need an SAE path after RBL much faster than the bitline's development, which
a three-stage buffer driving about 100 fF cannot give at 16 rows.

Column bench on the whole array
-------------------------------

The column bench was rebuilt on the whole alsrep_array, so that an
extracted array could stand in for the lumped loads of the other columns.
One run of it at tt (commit 6be236f, run by hand with ``rusage all``) took
222 s of CPU, of which 154 s went to subcircuit and parameter expansion.
That run was made without the start-up file that ``signoff sim`` writes
(``set ngbehavior=hsa``), and the expansion of the kit's binned models is
far slower without it: 1,000 device instances took 25 s and the 2,327 of
the extracted array 160 s by hand, but the whole core takes 13 s under the
start-up file. The parse is not the cost of a whole-array column bench, the
analysis is. One run of ``benches/array_column.sp`` at tt, which tries code 7
and then reads at the kept code, took 429 s
(``signoff sim signoff/alsrep_array.toml column --corner tt`` of commit
f0f6a74, on a machine shared with six other runs), so the 50 samples at
ss_cold would cost several CPU hours. The trial with four reads was
withdrawn as before, because it read its second polarity from row 0 in
place of row 15.

The mismatch samples therefore stay on the column tile bench, which now
carries the wire capacitance of the extraction in place of the estimates
(``benches/column.sp``). The whole extracted array is judged by the
``split_extracted`` row of the drawn array's own configuration, at every
corner, through ``benches/array_column.sp``. That deck drives the whole
core, reads row 0 and row 15 at each tried code, and at the kept code reads
row 15, writes its inverse and reads it again, so both polarities come from
the same cell with no second parse.

Edge cells of the drawn array
-----------------------------

The first drawn array had dummy rows and columns whose cells were whole
6T cells with the word line tied low. Both storage nodes of such a cell see
the same devices and no preset reaches them, so the operating point may
settle with both at half the supply, which draws crowbar current through
every edge cell. The eight tied cells of the replica column had a second
fault: they are interchangeable, so the extraction cannot give their
storage nets the schematic's names, and the presets of ``rq8`` to ``rq15``
stopped the leak bench with an ``.ic`` syntax error
(``signoff sim signoff/alsrep.toml leak --corner ff_hot`` on the first
drawn array). Every tied cell now has q strapped to vss in local
interconnect, in the layout and in the schematic, so it holds 0 from power
up. The replica column's tied cells held 0 in every bench already, which is
the state that leaks most from rbl.

Replica word line lighter than a row
------------------------------------

The extraction gives each row word line 27 fF of wire and each replica word
line 7.7 fF, because a row crosses the whole array and a replica word line
runs only from the replica column to its loads. With the 6.3 um load
devices of a row's gate load, the replica word line led the addressed row
by 56.7 ps at tt on the extracted array (``dt_wl_ps`` of ``signoff sim
signoff/alsrep.toml macro --corner tt --at pattern=0 --at period_ns=10``,
commit f0f6a74), against 12.9 to 21.1 ps with the schematic's estimates.
The read energy work then cut the loads to two access-sized devices and
scaled the replica drivers down with them (below), so the load column now
holds one 0.42 um device on each side of each replica word line, and the
lead is that of the scaled driver against the extracted row. The split
rows are judged with whatever lead remains (the column tile bench carries
27 fF and, since the narrower load column, 3.6 fF of replica word line
wire, the whole-array bench the extraction itself). The CI runs of commits
40b5094 and 2efef9f still gave the tile bench 7.7 fF. With 3.6 fF it gives
1164.0 mV at tt with no mismatch (``signoff sim signoff/alsrep.toml column
--corner tt --samples 0``). Its 50 samples at ss_cold, run with the 1.5 um
dummy pull-down as well (``signoff sim signoff/alsrep.toml column --corner
ss_cold`` on a working tree whose circuits equal commit bb2bb47), gave
741.3 mV at the least, against 987.9 mV with 7.7 fF: the lighter replica
wordline and bitline fire SAE earlier.

Read energy over 6 pJ
---------------------

The read energy was 7.13 pJ at tt (CI run of commit f2d4a80), and 6 pJ is the
target on the schematic so that the drawn array's wire stays under 7 pJ. The
energy bench splits it by block group (recorded runs). The bitlines cannot be
spared: the low bitline is at 0.24 V when SAE crosses half the supply, so a
read wordline reset once SAE has fired would save under 0.1 pJ and was not
built. The cuts were made in the loads that switch in every read:

* Replica wordlines. Each carries one replica cell, the row's 9 fF wire and
  two 0.42 um access devices in place of two 6.3 um ones, and its driver
  output stage is 0.84/0.42 um in place of the row's 3/1.5 um. One dummy
  predecode line, loaded by all eight drivers and driven at 3/1.5 um, replaces
  the two lines of four. The replica wordline now lags or leads the addressed
  row by under 10 ps at tt (dt_wl_ps 7.64 ps in the macro bench).
* Sense amplifiers. The cross-coupled nfets went from 2/0.3 to 1.5/0.3 um,
  the cross-coupled pfets from 1/0.3 to 0.42/0.3 um and the tail from 1.5 to
  0.64 um. The pfets turn on only once a node has fallen by a threshold, so
  they hardly enter the offset. The offset sigma over 50 samples is 9.85 mV
  at tt and 8.53 mV at ss_cold (9.80 mV before).
* Output latches. The enable inverter, the series pull-ups of the set and
  reset gates and the dout driver (1.26/0.64 um) were narrowed. dout has over
  2 ns of slack at ss_cold.
* SAE driver. Its load fell with the amplifier tails, so its output stage
  went from 6/3 to 4.5/2.25 um.

A stronger output keeper (feedback devices at 0.42/0.3 um in place of
0.42/0.5 um) was tried as well and raised the output latches' energy by
0.06 pJ through the fight with the dout driver, so it was dropped. The
recorded runs give each step and the final breakdown.

Replica wordline behind the row at ss_cold
------------------------------------------

With the replica wordline driver scaled to 0.84/0.42 um, rwl0 rises up to
7.6 ps after the addressed row at tt, 11.6 ps after it at sf_hot and 26.1 ps
after it at ss_cold, and leads it by up to 6.6 ps at ff_hot (macro bench of
commit 1a9ac9a). The
replica line keeps a row's 9 fF wire while its gate load and driver are
scaled down, so its own driver's weakness at ss_cold counts for more than
in a row. A lag only delays SAE, which raises the split and the access time
(2.38 ns at ss_cold, 2.11 ns before), so it was kept. A driver of 1.0/0.5 um
put rwl0 up to 21 ps ahead of the row at tt with the two dummy predecode
lines, which costs split, and was not tried with the single line for lack of
time.

Replica bitline lighter than a bitline
--------------------------------------

rbl lacked the sense amplifier input gate (2/0.5 um) that every bitline
carries, so once the replica path set the timing SAE would fire early. The
replica buffer now holds one sense amplifier input on rbl, with its drain
precharged and its tail off as in an amplifier before SAE, so the column
bench gets it too. The dummy driver's 4 um pull-down drain stands for a write
driver's 1.5 um one, and the array gives rbl the same 10 fF wire as a
bitline. At tt rbl now measures 21.8 fF against 19.2 fF for a bitline, and
the extra input delays SAE by 5.4 ps (recorded runs, commit 1a9ac9a).

Standby leakage by block group
------------------------------

Each block group of the core has its own supply port, and the leak bench
feeds each through its own source. At ff_hot (commit 1a9ac9a,
``signoff sim signoff/alsrep.toml leak --corner ff_hot``):

.. list-table::
   :header-rows: 1

   * - Group
     - nA per bit
   * - decoder
     - 11.66
   * - input
     - 6.09
   * - write
     - 4.39
   * - clock
     - 4.33
   * - replica
     - 3.11
   * - sense
     - 0.94
   * - error
     - 0.46
   * - output
     - 0.25
   * - array
     - -0.51
   * - total
     - 30.71

No group draws more than 3 uA, and the largest are those with the widest
devices held off: 16 row drivers, 25 latches and 32 write pull-downs. The
replica group's share fell by half with its smaller wordline drivers (6.75 nA
per bit for the circuit of commit 7e5f163 with supply meters added). No
group's current points to a static path. The array group returns 131 nA
to its supply in standby, where the array alone on its own supply draws
0.076 nA per bit, and the cause is not yet known. The leak bench was not run
at tt, which would separate subthreshold current from a path that does not
scale with temperature.

Last read cut off at ff_hot
---------------------------

The CI run of commit 40b5094 counted one missing access in both macro runs
at ff_hot. The macro bench had been shortened to 400 ns, to stop before the
falling edge of the idle cycle after the last read, as the runs at tt
showed. At ff_hot the controller leaves reset one cycle later (ready at
75.4 ns against 65.5 ns at the other corners), so the last read started at
395.2 ns and its cycle had not ended when the run stopped. Every read that
ended was right. The bench runs its whole 410 ns again (commit 2efef9f),
which keeps the 1 ns step and reltol of the budget work.

Replica bitline heavier than a bitline on the extraction
--------------------------------------------------------

With the array extracted, ``make bitline_load`` gave 19.97 fF on rbl against
17.88 fF on bitline 0 at tt (12% heavier; commit e3b7753), where the
specification's plan wants the replica bitline to carry a bitline's load.
The array itself gives rbl 4% less than a bitline (``make bitline_cap``), so
the excess came from the periphery: the dummy driver's 4 um pull-down, whose
drain and overlap stood for a write driver's 1.5 um one. The 4 um had been
sized for eight cell pull-ups at their full current, but each cell carries
that current only until it flips. The pull-down is now a write driver's
1.5 um device with the same drain, and rbl measures 18.31 fF against
17.88 fF (2.4% heavier, the replica buffer's first stage; commit bb2bb47).
``make replica_flip`` shows all eight switched cells that start at 1 flip
within 285 ps of wen at every corner (ss_cold the slowest). A two-finger
4 um device with a shared drain, tried first, left rbl at 19.29 fF (7.9%).

Model bench operating point
---------------------------

The first model decks solved an operating point of the extracted array with
its presets. At tt that took 64 s of gmin stepping in the wordline deck
(82 s in all, of which 7.8 s were the transient) and about 90 s in the core
read (120 s in all). Both decks now start from the presets with ``uic`` and
let the periphery settle for 3 ns (wordline) and 4 ns (core read) before the
first edge. The wordline deck then took 24 s and gave t_wl 0.7535 ns against
0.7545 ns, and the core read took 37 s and gave an access of 1.4353 ns against
1.4358 ns. The core read measures every edge after the rising clock, because
SAE crosses half the supply while the core settles. These were copies of the
tt decks of the first model bench run, made before commit a11a48b.

Model read of the wrong row at a short clock
--------------------------------------------

The first model let each access wait in a thread that an automatic task
started with ``fork ... join_none``. Icarus 13 gives every such thread the
task's variables of the latest call, even copies declared inside the forked
block, so a read that outlasted its clock period returned the row of the
next request (found while building the logic bench: a row 0 read latched at
55 ns put row 15's word on dout at 73.7 ns). Each access now waits in one of
four slots, an ``always`` block per slot with its own copy of the request.
In a standalone testbench (not committed) at a 10 ns clock, with the output
delays of the typical parameters raised to 12 ns so that each access took
about 13 ns, the slot form read rows 0 and 1 right, where the first form put
row 1's word out for the row 0 read. ``make model_check``, ``make
model_sweep`` and the logic bench gave no error, and the model bench at tt
gave the same 2.11% as before.


Read time after SAE at ss_cold
------------------------------

At ss_cold, clock to wordline takes about half of the access and SAE to dout
over a third. ``make read_path`` reads rows 15 and 0 at code 6 at ss_cold
(read bench of commit 13c3d76) and times the slowest bit of each read:

.. list-table::
   :header-rows: 1

   * - Stage
     - Row 15
     - Row 0
   * - clock to wordline
     - 1.100 ns
     - 1.096 ns
   * - wordline to SAE
     - 0.325 ns
     - 0.330 ns
   * - SAE to the falling sense amplifier output at half supply
     - 0.216 ns
     - 0.216 ns
   * - that output to the output driver's gate
     - 0.362 ns
     - 0.362 ns
   * - driver gate to dout at half supply
     - 0.259 ns
     - 0.259 ns
   * - access
     - 2.262 ns
     - 2.263 ns

The output latch cannot act before ``oen``, which the clock generator raises
0.235 ns after SAE, just after the sense amplifier has resolved. From ``oen``
the enable inverter, the set or reset NOR and the ``setb`` inverter take
another 0.34 ns, most of it in the NOR's two series 0.42 um pull-ups, which
are kept weak so that the NOR's trip point stays under the dip of a resolving
amplifier. The driver (1.26 and 0.64 um) then takes 0.26 ns into an inv_1
input and 10 fF. The access is half of the 4.5 ns limit, so none of these
stages was changed.

The same bench, run at every corner (``signoff sim benches/code_sweep.toml
read --corner C --at code=6``, commit 13c3d76), shows where the bitlines leave
the rails. When precharge turns off, ``pch_b`` rises over 0.45 ns and couples
through the gate overlap of the precharge and equaliser pfets into the
floating bitlines, and the rising wordline adds 10 to 15 mV. The larger
excursion comes in the low phase. As SAE falls, the sense amplifier's own
precharge pulls the drains of its input pair to vdd, and the input devices'
gate capacitance couples that rise into both bitlines faster than the
precharge pfets can remove it (at ss_cold 1.700 V at 23.15 ns, 0.29 ns after
SAE falls). The same edge lifts the high output of each sense amplifier above
vdd. rbl falls below ground once the seven replica wordlines fall, because the
channel charge of seven access devices (about 0.27 fC each at ss_cold) lands
on its 18 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bitlines above vdd, within 0.6 ns of precharge off
     - Bitlines above vdd, as SAE falls
     - Lowest bitline
     - Sense outputs above vdd
     - Lowest rbl
   * - tt
     - 94.9 mV
     - 111.0 mV
     - -40.1 mV
     - 207.3 mV
     - -131.0 mV
   * - ss_cold
     - 67.4 mV
     - 80.5 mV
     - -38.5 mV
     - 153.7 mV
     - -118.3 mV
   * - ff_hot
     - 109.5 mV
     - 139.5 mV
     - -40.3 mV
     - 240.3 mV
     - -141.2 mV
   * - sf_hot
     - 87.3 mV
     - 93.3 mV
     - -40.7 mV
     - 176.1 mV
     - -124.0 mV
   * - fs_cold
     - 81.1 mV
     - 93.3 mV
     - -35.0 mV
     - 184.3 mV
     - -119.5 mV

So the overshoot does not come from ``pch_b`` alone, and it forward-biases
the precharge pfet drains against their well by more than 0.1 V at tt and
ff_hot (139.5 mV), the sense amplifier's pfet drains by up to 240 mV and the
drains on rbl by up to 141 mV. Each lasts under 0.3 ns a cycle, but rbl's
about 1.5 ns. With the kit's junction saturation currents scaled to 85 C, a
precharge pfet drain passes about 30 pA at 139.5 mV, a sense amplifier pfet
drain about 0.15 nA at 240 mV, and rbl's twenty drains about 0.3 nA in all,
far below the currents of the read path and under the standby leakage. The
excursions were therefore left as they are. Removing the sense amplifier's
input-drain precharge or resetting SAE before precharge starts would cut
them, but either changes the amplifier's offset and the low-phase order that
every row rests on. They are open in the design review.

Offset bench range and a minimum input pair
-------------------------------------------

With the sense amplifier's input pair typed at the minimum size (the planted
fault ``sa_pair_minimum``), 14 of the 50 samples of the offset bench at tt
printed no figure, because their offset lay outside the +-100 mV that the
bench brackets. offset_sigma then failed as not measured, not on its sigma,
and the 36 samples that did give a figure had a sigma of 54.3 mV. The bench
now brackets +-400 mV and halves the interval 12 times, which keeps the
0.195 mV grid of the old +-100 mV and 10 halvings, so an offset inside
+-100 mV reads exactly as before. Each sample runs 14 transients in place of
12. The design gave the same 50 figures as before, and the faulted amplifier
gave all 50 (runs in the recorded runs, under the planted fault
sa_pair_minimum). For the design, every step after the bracket keeps both
inputs at or under the supply. The two bracket runs, and the larger steps of
an amplifier whose offset is past 200 mV, put one input up to 0.1 V over it.

Replica wordline couplings taken as ground in the tile bench
------------------------------------------------------------

With the extracted tiles in place, the first tile bench at tt put rwl0 at
662.6 ps after the clock against 657.7 to 658.6 ps in the whole-array column
bench, and SAE 6 to 7 ps later. Each replica wordline carried the part of its
wire outside the replica column as one capacitor to ground, which held the
outer 0.45 fF of the 0.775 fF between rwl0 and rwl1 (and 0.1 fF between the
pairs). The lines rise together at code 6, so in the array that coupling
draws almost no charge. The couplings are now named capacitors between the
replica wordlines, with 1.4 to 1.5 fF left to ground. rwl0 moved to 658.9 ps,
SAE by 5.0 and 5.5 ps and the split by 31 and 32 mV (``signoff sim
signoff/alsrep.toml column --corner tt --samples 0`` on working copies before
commit 421fd92).

Row 8 read with its NAND stack node floating
--------------------------------------------

The tile bench's final run for row 8 holding 0 first read row 15, and wl8
then rose 5 ps earlier than in the run for row 8 holding 1 (729.4 against
734.4 ps after the clock), which raised that polarity's split by 30 mV. The
node between the pa and pb devices of row 8's NAND3 floats unless pa0 or pb2
is high. A run that starts from the operating point leaves it at 31 mV,
while in the macro bench the reads of rows 0 and 4 (pa0 high, pb2 low)
charge it toward vdd before row 8 is read. A trial that read row 7 before
row 8 in both runs, as the macro bench does, gave wl8 at 729.2 and 729.8 ps
with the node still at 31 mV. The first read of each final run is now a row
on pa0 that holds the other value in column 15 (row 0 before row 8 holding
1, row 12 before row 8 holding 0), and wl8 rises at 734.3 and 734.4 ps in
both (a copy of the deck of commit 421fd92 that saves wl8, same command).

Whole-array column bench outside the nominal agreement
------------------------------------------------------

At tt the whole-array column bench reads 11.1 mV under the macro bench with
row 8 holding 0 and 3.5 mV over it holding 1, against the 3 mV allowed, with
SAE 3.9 and 3.3 ps early. Both benches simulate the same extracted array.
The difference lies within the solver's error at the settings that the
benches are signed off with: changing only reltol and the largest step moves
the split of either column bench by 1 to 17 mV and SAE by up to 3.5 ps, and
the macro bench reads about 10 mV over the whole-array bench run at reltol
1e-4 and a 10 ps step. The macro's SAE also moves by up to 5 ps from row to
row at the same code. The tile bench meets the agreement (1.1 and 2.4 mV,
2.1 and 2.4 ps), and at the fine settings it reads 8.0 and 8.7 mV under the
whole array, because each tile extracted alone puts the fringe toward its
neighbour on vss and the named couplings then add 0.25 fF to each bitline
and to rbl. Nothing was changed. A comparison to 3 mV needs the macro bench
and the column benches at converged settings, which cost about 2.2 times the
CPU time in the tile bench at tt (recorded runs, commit 421fd92).

Two other nets of the read path go further. The high output of each sense
amplifier rises 153 mV above vdd for about 0.15 ns as SAE falls, and rbl falls
to -118 mV once the seven replica wordlines fall, because the channel charge
of seven access devices (about 0.27 fC each) lands on its 18 fF. At these
biases the junctions conduct picoamperes at most, far below any current that
the read path carries, so nothing was changed. Both are listed in the design
review.

Model flag window shorter than the error gate's
-----------------------------------------------

The model flagged a read whose SAE came later than the falling edge less
t_guard, and t_guard was the delay from SAE to the gate's guarded SAE less the
delay from the clock to the gate's register clock. The gate also needs its
fired latch, the miss gate and the master latch of its register to settle
before that clock falls, so the model passed reads that the circuit flags
(at tt with a 3 ns clock, by 45 ps in the design review's case). t_guard is
now found by bisection of the falling edge against SAE on the gate with its
real SAE and clock drive. It grew by 148 ps (ff_hot) to 359 ps (ss_cold), to
0.559 to 1.151 ns, and the model's search now fails at tt with a 3 ns clock,
at ss_cold with 5 ns and at sf_hot with 4 ns (model bench and
``make model_calibration`` of commits 0f63111 and c0df4b1, in Recorded
runs).

Wordline deck counted the array's pch_b wire twice
--------------------------------------------------

The model's wordline deck instantiates the extracted array, whose extraction
holds 27 fF of pch_b wire, and it also carried the 32 fF estimate of a deck
without the array. The predecode clock waits for pch_b, so t_wl came out
0.7574 ns at tt against 0.7290 ns on the whole core, and that 28 ps hid most
of the model's early SAE (access error 0.05% at tt,
``signoff sim signoff/alsrep.toml model --corner tt`` on commit 6341050). The
deck now carries the core's 5 fF, t_wl is 0.7267 ns and the access error at
tt is 1.79% (commit 0f63111).

Guard bisection read the flag before it rose at ss_cold
-------------------------------------------------------

The first form of the guard bisection read the flag 0.8 ns after the clock
source's falling edge. At ss_cold the bench's two clock buffers delay that
edge by about 0.5 ns, so the flag had not risen and the first step, which
must flag the read, came out clean and stopped the model bench. The flag is
now read 0.8 ns after the edge at the core pin. In the same deck a comparison
written as ``let flagged = v(flag) > half`` wrote a file named ``half``,
because ``>`` and ``<`` redirect output and input in ngspice's control
language, and the comparisons now use ``gt`` and ``eq``.

Error gate fired by the previous read's guarded SAE
---------------------------------------------------

In the flag bench at ff_hot (commit 6341050), the second of the two reads with
1.2 ns phases stayed unflagged although its falling edge came 0.510 ns after
its SAE, inside the 0.559 ns window. SAE of the first read fell only after the
next rising edge, because the low phase was too short for the precharge. The
gate's low-seen latch takes SAE through the first guard stage, while the
fired latch takes it after all four, so low-seen was set while the first
read's guarded SAE was still high and that stale edge set the fired latch.
A copy of the model bench's sense deck at ff_hot (commit 0f63111) with two
1.2 ns high phases around a 1.2 ns low phase, the wordlines falling 0.3 ns
after the clock source and no replica wordline in the second read, shows the
same at ff_hot and at tt. At ff_hot the first SAE falls 0.10 ns before the
second rising edge, low-seen rises 0.22 ns and fired 0.31 ns after that edge,
before the stale guarded SAE falls (0.44 ns), and the read whose SAE never
rises is not flagged. At tt the first SAE falls 0.16 ns after the edge, with
the same outcome. The flag bench's read had valid data, so no row failed.
Low-seen now takes the guarded SAE through one more inverter, so it is set
only once the stale SAE has left the guard, and the fired latch can then be
set only by a new rise. On the same two decks with the changed gate, low-seen
rises 0.115 ns (ff_hot) and 0.164 ns (tt) after the stale guarded SAE falls,
fired stays low, and the read is flagged (flag high at the end of both runs,
against 0.09 mV and 3.7 uV with the old gate). The flag bench now ends with a
cut at SAE less the guard after a 1.2 ns low phase. At ff_hot the SAE of the
short read before it falls 0.08 ns after the cut's rising edge, and with the
old gate that cut was an unflagged miss (``signoff sim signoff/alsrep.toml
flag --corner ff_hot`` on commit 49b0381 with the old gate); with the new gate
every flag row is met at the five corners on commit 49b0381.

Slowest read and least split lost in the combined macro run
-----------------------------------------------------------

The first macro run with both patterns after one calibration read each half
from row 0 up (``signoff sim signoff/alsrep.toml macro --corner ss_cold --at
period_ns=10`` of commit 4a44231). It gave an access of 2.3189 ns and a mean
read energy of 4.7132 pJ for the inverse, where the separate run of pattern 1
gave 2.3408 ns and 4.7581 pJ (commit 246b819), 0.9% less each. The slowest
read of that separate run was its first, of row 0 after the search and 16
writes, which changed every dout bit: SAE rose as in the next read (1.4748
against 1.4730 ns after the clock), but dout crossed 36 to 39 ps later in
both directions. In the combined run the first read of each half returned the
word already on dout, left by the search's last read and by the checkerboard's
last read, so no read changed dout after a run of writes, and such a read
draws about 0.7 pJ less. Why the output path is slower after dout has held
for many cycles was not traced.

Reading the checkerboard from row 15 down brought the access back to
2.3407 ns but raised the least split from 948.65 to 959.26 mV at ss_cold and
from 966.22 to 977.83 mV at tt, 1.2% over the separate runs (commit ad05ea6).
The least split comes from rows 0, 4, 8 and 12 of the checkerboard accessed
after rows 15, 3, 7 and 11, where the address turns over three or four bits,
so the split of a read depends on the address before it. The checkerboard is
now read from row 1 up to row 15 and then row 0, and the inverse from row 0
up, which keeps both reads. At commit 1d02b8a the combined run is within
2 ps and 0.1% of the worse separate run in every figure at tt and ss_cold
(``doc/recorded_runs.rst``).

Flag testbench timed its cuts from one read
-------------------------------------------

With two calibrated reads in the shortened flag plan, the first run printed
``sense enable 0.944 ns after the clock in 1 reads`` (``signoff sim
signoff/alsrep.toml flag --corner tt`` of commit 1493088). The testbench took
a cycle as calibrated by its own count of rising clock edges, and that count
runs one ahead of the core pin: the testbench releases reset on its second
rising edge, and reset was released at 5.69 ns, just after the first edge at
the core pin (5.43 ns). The cycle at which ready rose was still before the
count started, so the old plan of four calibrated reads timed SAE from three
of them and the new plan of two from one. The testbench now takes a read as
calibrated by the index of its request, and the same run at commit 4a44231
printed 0.955 ns from 2 reads. With the skew of the high phase, taken from the
same reads, the cuts moved by 7 ps at most.

Model sense deck read the flag before the register had switched
---------------------------------------------------------------

The model bench of the CI run of commit b641ce8 stopped at ss_cold with "a
read whose clock falls long after SAE was flagged". The first run of the
sense deck stopped 0.8 ns after the falling edge at the clock source, which at
ss_cold is only 0.27 ns after the edge at the core pin, before the flag
register's output had moved from its operating point. The error gate's
change had left that operating point with the flag high. The first run now
stops 1.5 ns after the source edge. The same deck run by hand with the model
bench's start-up file then reads the flag at 0.08 mV, against 1.650 V before.

Macro runs timed out on a slower CI machine
-------------------------------------------

The clean-clone ``.ci/run`` of commit 3bd71db ended with an error in the spec
check: the macro runs at ss_cold and fs_cold had not finished after the
bench's 45 minutes. On that machine (8 cores of a first-generation AMD EPYC
under KVM) the five macro runs shared the cores with the tile and array
column runs and, for 22 of their minutes, with a separate fault run at
nice 19 whose clean baseline also ran the column tile bench. The tt run
took 44.1 minutes, against 23.6 on average in the CI run of commit b641ce8 on
another machine, and a column tile sample 2.8 minutes against 1.1. Nothing in
the design changed. The macro bench's time-out is now 90 minutes. In the CI
run of commit 9a740f7, with nothing else running, the five macro runs took
33.5 to 37.3 minutes each (ngspice's elapsed time), so the same work still
runs about one and a half times as long on that machine, and the old
time-out left 8 minutes of margin.
