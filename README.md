# pipit-tag

pipit-tag is a 256-bit device-ID ROM for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Each bit is the sign of the threshold difference between two identical nfet_01v8 devices. Every address is read twice, once with the cells' gate difference pushed by +dVR and once by -dVR. A bit whose two reads agree is stable and returns its value, and a bit whose reads differ is masked. So each of the sixteen addresses returns a 16-bit code word and a 16-bit mask word, and firmware can tell dies apart at boot without fuses.

The whole macro is hand-written SPICE at transistor level, and the sequencer is SystemVerilog synthesised to sky130_fd_sc_hd and simulated as the kit's own cells.

```
 IREF ──► pt_bias ─── VGP, VGN ───► pt_decoder ─── GP0..15, GN0..15 ───► pt_core: 16 x 16 pt_cell
            ▲   ▲                        ▲                                   │ BL0P/N .. BL15P/N
    PD ─────┘   │ STEP_OUT, POL          │ ADDR, ROW_EN                      ▼
                └─────────────────── pt_seq ◄──── SA0..15 ────── 16 x pt_column
 PD ──► pt_power ─► VDDV                 │  PREB, SAE ──────────────────────►│
                          CLK RSTN REQ A STEP ──► Q0..15  M0..15  DONE
```

| Block | File | Contents |
|---|---|---|
| pt_cell | design/pt_cell.spice | The matched pair, W 0.42 um, L 0.15 um, drains on the column's two bitlines |
| pt_column | design/pt_column.spice | Triode PMOS loads, lvt bitline clamps, precharge and equalise, StrongARM, buffered NOR latch |
| pt_core | design/pt_core.spice | 16 rows of 16 cells, dummy rows and row ends, 16 columns, estimated wire loads |
| pt_decoder | design/pt_decoder.spice | Predecoded 4-to-16 decoder gated by ROW_EN, lvt row switches, row clamps |
| pt_bias | design/pt_bias.spice | res_high_po string on 16 cell replicas, step and polarity taps, IREF switch and pull-downs for PD |
| pt_power | design/pt_power.spice | hvt PMOS header from VDD to VDDV, MOS decoupling |
| pt_seq | rtl/pt_seq.sv | Read sequencer with clock-gated code, mask and address registers |
| pipit_tag | design/pipit_tag.spice | Top level |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | High turns the macro off: the header opens VDDV, the reference switch opens, VGP and VGN are pulled to VSS |
| RSTN | in | Asynchronous reset of the sequencer, low active, held low until VDDV is up after PD falls |
| CLK | in | Up to 400 MHz, held low while the macro wakes up |
| REQ | in | Starts a read of A at the next rising edge, accepted again from the eighth edge after |
| A[3:0] | in | Word address, set up half a cycle before the edge |
| STEP[1:0] | in | dVR step 1 to 4 (00 is step 1) |
| IREF | in | 40 uA sourced into the macro. It may stay connected in power-down |
| Q[15:0] | out | Code word, the value of the read with +dVR |
| M[15:0] | out | Mask word, 1 where the two reads agree |
| DONE | out | High while Q and M hold the last address read |

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout yet) unless it says otherwise. RESULTS_TABLE

## Running it

The main job reads all sixteen words of a default die (mismatch seed 1) at the typical corner and prints each word's code and mask:

    make demo

The tests of the project's own measurement code:

    make test

which runs `python3 -m pytest -q tests`. CI (`.ci/run`) builds the sequencer netlist from source, runs the tests, runs `signoff run` on every configuration in signoff/, and prints the pending list. CI_TIME

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in signoff/pipit_tag.toml at the specification's corners with fixed mismatch seeds, and holds each figure to the specification's rows in signoff/pipit_tag.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. While designing, one bench at one corner runs with

    signoff sim signoff/pipit_tag.toml read --corner tt

Rows that are not met, and parts that are not built yet, stand in signoff/pending:

PENDING_LIST

## Other tools and packages

ngspice 45, Yosys with read_slang, Icarus Verilog and the SKY130 kit under $PDK_ROOT are used where they lie on this machine. pytest and numpy come from PyPI.
