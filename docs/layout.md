# Layout of the multiplexed ring xro

The drawn cell `xro` (circuits/xro.spice with refbuf, mux, four dcell, eighteen bank, sel and div8:
344 transistors, drawn as 706 fingers, and 72 MIM capacitors) is made by one script,
`layout/xro.py`, run by `make layout`: build/gds/xro.gds (never committed), each leaf also as a cell
of its own in build/layout/LEAF.gds, and the LVS schematic build/lvs/xro.spice
(`layout/lvs_schematic.py`: circuits/ with the estimated wire loads, the Ccw_ and cw_ lines,
dropped; the benches still simulate circuits/ with them). signoff/xro.toml lists the cell with
`layout = "build/gds/{cell}.gds"` and that schematic; `make signoff` runs `make layout` first.

![xro layout](plots/xro_layout.png)

The picture: `python3 layout/plot.py` (`make layout-plot`) from build/gds/xro.gds; its title names
the commit of layout/xro.py it was drawn from.

## Scheme
- Devices: Magic's sky130 device procedures (`sky130::<device>_draw`, batch Magic, into cells of
  the script's own names, build/layout/devices/): each transistor finger an nf = 1 device of the
  schematic's W and L with its own guard ring and the gate contact at the bottom; a device with
  m = N is N such fingers side by side (the schematic's parallel 1 um fingers). MIM capacitors
  from `sky130::sky130_fd_pr__cap_mim_m3_1_draw` with the schematic's W and L.
- Leaves: rows of devices, given by hand in `ROWS` (sel and div8: PMOS and NMOS in the
  schematic's order, two rows each). Devices of one size share their guard rings; the rings of a
  row are strapped on met1 along its bottom and taken to its body net. Under each row a channel:
  every terminal drops on met2 to its net's met1 track. Met3 risers beside the rows join a net's
  tracks over the channels and carry the ports. dcell, mux and refbuf are centred on their
  mirror line: the OUTP half mirrors the OUTN half device for device, a net goes to a riser on
  the side of its terminals, and a net of both halves (VDDR, VSS, SEL, SELB) to risers on both
  sides. bank's MIM plates sit right of its risers, each bottom plate on its switch's track, the
  top plates strapped on met4 to X.
- Assembly: two rows of leaf cells facing one met4 channel. Upper row (mirrored in y), left to
  right: mux, d1, d4, d2, d3, each with the banks of its two outputs, so that every link of the
  ring, the feedback d4 -> mux included, spans at most one stage group. Lower row: sel (under the
  mux), the reference copies xrc3, xrc4, xrc2, xrc1 (each under the ring stage in its place, with
  its banks), refbuf and div8. xrc4 sits under xd4, so REFP/REFN reach the multiplexer as
  FBP/FBN do. VDDR, VSS and VDD are 2.4 um met4 straps along the channel, fed by 1.6 um met3
  risers of every leaf. Port labels (met4, texttype 5 over a 16 pin shape on the strap) in the
  schematic's port order.

## Checks (this tree, 2026-12-21)
| what | command | result |
|---|---|---|
| each leaf: dcell, bank, mux, refbuf, sel, div8 | `python3 layout/check.py build/layout/LEAF.gds LEAF RUN` | Magic drc(full) 0, KLayout deck (feol, beol, offgrid) 0, netgen match against its own subcircuit |
| the cell | `python3 layout/check.py build/gds/xro.gds xro RUN` | Magic 0, KLayout 0, netgen match (416 devices after parallel merging, 194 nets) |
| sign-off | `signoff run signoff/xro.toml` | drc, lvs, pex, faults PASS; spec OPEN (ring_fast, ring_slow wait for bench ring) |

Area: 805.9 x 143.1 um = 1.153e5 um2 (signoff's figure xro.area_um2).

The layout fault `tests/faults/layout_feedback_via_missing.patch` leaves out the via3 that joins
the feedback wire FBP to the multiplexer's FBP riser; the lvs check catches it (a [[fault]] in
signoff/xro.toml).

## Not done
- The wiring's symmetry is that of the placement: a channel's tracks are packed left to right,
  so the two nets of a pair may take tracks 0.56 um (in a leaf) or 0.8 um (in the channel) apart.
- No extracted-layout simulation here: bench ring (signoff/xro.toml) measures the drawn ring.
- Area: sel (85.7 um high) sets the lower row's height; the banks (40 um wide each) set most of
  the length.
