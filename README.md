# alsrep

alsrep is a 16-word by 16-bit single-port SRAM hard macro on sky130 for the register file of a small in-order core. A read starts on the rising clock edge and must deliver data within 4.5 ns at 100 MHz at every corner. Sense enable (SAE) is timed by a replica bitline whose strength is set by a 3-bit code, and a calibration controller picks that code at reset. An error-window gate raises `flag` when SAE has not fired by the falling edge that closes a read, and the active-high `wl_en` pin blocks every wordline so that the system can cancel a write.

The analog core is hand-written SPICE on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`. The calibration controller is synthesisable SystemVerilog (`rtl/alsrep_cal.sv`).

## Block diagram

```
  addr[3:0] we din[15:0] wl_en          clk  rst_n
        |                                |     |
  +-----v--------------------------------v-----v----+
  | alsrep_cal: reset search, request muxes, code   |--> ready, fail, code[2:0]
  +-----+----------------------------------+--------+
        | request, wl_en (on clk fall)     | code[2:0]
  +-----v---------+  +-------------+  +----v-------------+
  | input latches |<-| clock gen   |  | replica select   |
  +--+---------+--+  | pch_b, pd   |  | 8 replica WL     |
     |         |     | clk, latch  |  | drivers          |
  +--v-----+ +-v---+ | open, oen   |  +----+-------------+
  |predec. | |write| +------+------+       | RWL[7:0]
  |2x 2->4 | |drv, |        |        +-----v--------------------------+
  +--+-----+ |dummy|        +------->| precharge, 16 column tiles,    |
     |       +--+--+                 | replica column                 |
  +--v-----------+ |  WL[15:0]       +---+-----------------+----------+
  | 16 x NAND3 + |-+---------------->    | BL/BLB x16      | RBL
  | driver       |                  +----v-------+  +------v---------+
  +--------------+                  | sense amps |<-| replica buffer |
                                    | output     |  +------+---------+
                                    | latches    |   SAE   |
                                    +----+-------+  +------v-------+
                                         v          | error gate   |--> flag
                                     dout[15:0]     +--------------+
```

## Results

Figures from the whole `signoff run signoff/alsrep.toml` of this commit, all on the schematic (no block is drawn yet). The run and its date are named in `doc/recorded_runs.rst`.

RESULTS_TABLE

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

```
make          # builds the co-simulation images and runs the macro bench at tt
make check    # what CI runs: the measurement tests, then signoff run signoff/alsrep.toml
```

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog and the sky130 PDK under `$PDK_ROOT`. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

CI_TIME

Longer runs are make targets whose results are kept in `doc/recorded_runs.rst`: `make pilot`, `make replica_start` and `make column_against_macro`.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block. `alsrep_array.spice` and its tiles are typed by `spice/make_array.py`. |
| rtl/ | The calibration controller. |
| benches/ | ngspice decks, their SystemVerilog drivers and `make_preset.py`, which types the presets. |
| alsrep/ | Measurement code that the benches call after each run. |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/. |
| signoff/ | The locked limits, the configuration and the pending list. |
| doc/ | Design review, design notes and recorded runs. |
