Real-number model
=================

``model/alsrep_model.sv`` is a real-number SystemVerilog model of
``alsrep_core``. It has the core's logic ports and no supply pins, since the
supply enters as a parameter. It stores the 16 words, and for each access it
works out the wordline, replica bitline, SAE and dout times from the block
parameters of one corner. Those parameters are read at the start of the
simulation from a file named by ``+params=FILE``, one ``name value`` pair a
line. The model runs in Icarus (``iverilog -g2012``) with the calibration
controller ``rtl/alsrep_cal.sv`` around it, as in
``model/alsrep_model_tb.sv``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - The rising edge latches the request and starts the access.
   * - addr[3:0], we, din[15:0]
     - in
     - Request, sampled at the rising edge.
   * - wl_en
     - in
     - Sampled at the rising edge. Low blocks the access. A pin that falls before
       the wordline time also blocks it, as the live pin does in the core.
   * - code[2:0]
     - in
     - Replica code, sampled at the rising edge. Code c enables c + 1 cells.
   * - dout[15:0]
     - out
     - Changes at the access time of a read whose SAE fires while clk is high.
   * - flag
     - out
     - Set at the falling edge of a read whose SAE is later than that edge less
       the guard.

Equations
---------

Times are in ns, voltages in V, capacitances in fF and currents in uA. For
n = c + 1 replica cells:

.. code-block:: text

   t_rbl(n)    = c_rbl * (vdd - v_trip) / (n * i_cell)
   t_buffer(n) = t_buffer_8 + (t_buffer_1 - t_buffer_8) * (1/n - 1/8) / (1 - 1/8)
   t_sae(n)    = t_wl - dt_wl + t_rbl(n) + t_buffer(n)

The wordline has then been high for t = t_sae - t_wl. While the bitline stays
above v_sat the cell is a current source, and below it the bitline decays
with the time constant c_bl * v_sat / i_cell:

.. code-block:: text

   t_knee = c_bl * (vdd - v_sat) / i_cell
   split  = i_cell * t / c_bl                                        t <= t_knee
   split  = vdd - v_sat * exp(-(t - t_knee) * i_cell / (c_bl * v_sat))   t > t_knee

SAE to dout, t_out, is interpolated in the logarithm of the split between
the three characterised splits and held at t_out_high above the highest one.
The access is t_sae + t_out(split). A read is flagged when
t_sae > t_fall - t_guard, where t_fall is the falling edge. t_guard is the
whole window of the error gate, from SAE to the falling edge at which the
flag no longer rises.

Parameters
----------

Each corner's parameters come from short decks in ``model/decks`` run
through the signoff header and netlist of that corner, with the extracted
array wherever the array is in the deck. ``python3 -m alsrep.model`` runs
them and writes ``model.params`` in the run folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Definition
   * - vdd_v
     - none
     - Supply of the corner.
   * - i_cell_ua, v_sat_v
     - cell.sp
     - Read current of one bitcell with wordline and bitlines at vdd, and the
       bitline voltage at which it has fallen to 90%.
   * - v_trip_v
     - cell.sp
     - Replica buffer input at which SAE crosses vdd/2.
   * - c_bl_ff, c_rbl_ff
     - load.sp
     - Charge over swing of bl15 and rbl between 0.9 and 0.5 vdd, discharged
       by 20 uA on the extracted array with the column's own loads.
   * - t_wl_ns, dt_wl_ns
     - wordline.sp
     - Clock at the core pin to wl15 at vdd/2, and how far rwl0 leads wl15,
       with the input latches, clock generator, decoder and extracted array.
   * - t_buffer_1_ns, t_buffer_8_ns
     - sense.sp
     - rbl at v_trip to SAE at vdd/2, with rbl discharged by one and by eight
       replica cells.
   * - split_low_v, split_mid_v, split_high_v and t_out_low_ns, t_out_mid_ns,
       t_out_high_ns
     - sense.sp
     - SAE to dout at vdd/2, and the split of column 15 at SAE, in three reads
       whose data wordline rises at different times before SAE.
   * - t_guard_ns
     - sense.sp
     - Offset of the falling clock edge at the core pin from SAE at which the
       error gate's flag flips, found by bisection.

``model/typical.params`` holds the tt parameters rounded by hand. It drives
``make model_check`` and the tests.

Sense deck
----------

Every block of the read path after the wordlines is driven as in the core.
The clock, the wordlines and the latched request (we_l, wlen_l and wl_en)
come through sky130_fd_sc_hd__buf_2 from the bench's sources, and the
replica wordlines rise t_wl - dt_wl after the clock as in the core. Eight
switched replica cells hang on rbl with its precharge, the dummy driver and
the replica buffer, so the buffer's first stage loads rbl through its Miller
capacitance. Each of the 16 columns has its own bitline pair with its
precharge and one cell that discharges blb, and the sense amplifier's
kickback lands on that pair. The load deck measures, as it measures c_bl and
c_rbl, the capacitance of the devices that the sense deck puts on a bitline
(3.6 fF at tt) and on rbl (7.7 fF at tt, model bench of commit 0f63111), and
the sense deck adds the rest of c_bl and c_rbl to each bitline and to rbl as a
capacitor. The clock generator's
outputs and SAE carry the wire estimates of ``alsrep_core``, and pch_b also
carries the 27 fF that the array's extraction holds.

The deck is one ngspice run that changes its parameters with ``alterparam``
and ``reset`` between transients:

.. list-table::
   :header-rows: 1

   * - Run
     - Replica cells
     - Data wordline
     - Gives
   * - 1
     - 8
     - 0.2 ns after the clock at the sources, so blb is fully discharged at
       SAE
     - t_buffer_8, t_out_high and split_high, and the clock's buffer delay and
       the error gate's own lag for the bisection below
   * - 2
     - 1
     - as in run 1
     - t_buffer_1
   * - 3
     - 8
     - placed so that the model's bitline equation, counted from the
       wordline's 90% point, reaches vdd/2 at SAE
     - t_out_mid and split_mid
   * - 4
     - 8
     - the same for 0.1 V
     - t_out_low and split_low
   * - 5 to 16
     - 8
     - as in run 1
     - t_guard

The cell starts to draw current well before its wordline reaches 90%, so
split_mid and split_low come out above their aims. The splits that the deck
measures at SAE are the parameters, and they must rise from low to high.

The guard runs move the falling clock edge against SAE. The first places the
edge where SAE, delayed by the error gate's four guard stages, meets the
gate's own clock, and it must flag the read. The second places it 1.024 ns
later, and it must not. Each of the other ten
halves the window, so the flip is bracketed within 1 ps of the falling edge's
time, and t_guard is the middle of the last flagged and the first clean
offset, each measured from SAE to the falling edge at half supply. The flag is
read 0.8 ns after the edge. ``alsrep.model`` checks the steps: twelve of them,
every flagged offset below every clean one, and a last bracket under 1.5 ps.

Model bench
-----------

The ``model`` bench of ``signoff/alsrep.toml`` runs the decks at its corner,
then the model with the controller. The model's search sets the code, and a
read of row 15 follows on the model and on the whole core in ngspice at that
code (``model/decks/read.sp``, extracted array, one read cycle). The bench
prints the parameters, the code and

.. code-block:: text

   access_error_pct = 100 * |access_model - access_transistor| / access_transistor

where access is taken from the rising clock at the core pin to the last dout
bit at vdd/2. The transistor read starts from the array presets with
``uic``, because the operating point of the extracted core took about 90 s
of gmin stepping against 25 s of settling before the first edge.

``make model_calibration`` runs the same decks and the model's search alone
at every corner, at the 10 ns clock and at 5, 4 and 3 ns. ``make model_flag``
runs the flag bench and the model's search at every corner, and
``python3 -m alsrep.guard`` then compares the circuit's flag on every read
after ready with the model's decision for that read.

The sense deck's sixteen transients take 29 to 37 s of CPU at each corner,
about a quarter of the model bench (model bench of commit 0f63111 at every
corner, in Recorded runs).

The model leaves out the write time, the precharge and the low-phase order,
so a cycle that is too short for them is not caught by it. Its flag window
is that of a gate that has settled in a full low phase. After a low phase too
short for the precharge, the gate can take the previous read's SAE for the
present one and leave a read unflagged that the model flags (design notes).
The model also leaves out mismatch and any dependence of t_wl on the row.

Each access waits in one of four slots, each an ``always`` block of its own
with its own copies of the request, so an access may outlast its clock
period, as long as no more than four are in flight. The first form waited
in a thread forked by an automatic task, which returned the wrong row under
Icarus 13 once an access outlasted its period (design notes).
