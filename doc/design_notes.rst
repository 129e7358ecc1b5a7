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
