* mdll: the whole analog MDLL, every analog block as an instance (a parent: instances only).
*
* Signal flow (docs/architecture.md):
*   REF -> xro (refbuf, the reference path's four dcell copies with their banks, mux, the ring's
*   four dcells with their banks, sel, div8) -> ring tap -> outbuf -> OUT (0.3 pF)
*   xro FBP/FBN, REFCK/REFCKB and the multiplexer's reference pair RFP/RFN -> bbpd -> EARLY (to the logic, clocked by REFCK)
*   logic T0..T13 -> idac -> lpf -> VCTRL -> ldo -> VDDR (the ring's supply); the idac's
*   off cells dump into VDDR (its VDMP), which sits at about the idac output's voltage
*   bias -> NBIAS -> idac, ldo, fdac
*   logic F0..F6 -> fdac -> its current sunk from the ldo's feedback node FB (the fine path:
*   VDDR = VCF + RF x I, circuits/fdac.spice)
*   xro DIV -> DIVOUT (the reference-rate clock for the core)
* Ports: the blocks page's order. Wire loads of each net are counted in the block that drives it.
.subckt mdll VDD VSS REF OUT DIVOUT REFCK EARLY T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13
+ B0 B1 B2 B3 MODE LDOEN BIASEN RSTB F0 F1 F2 F3 F4 F5 F6
xbias VDD VSS BIASEN NBIAS bias
xidac VDD VSS NBIAS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IDAC VDDR idac
xlpf VDD VSS IDAC VCTRL lpf
xldo VDD VSS NBIAS VCTRL LDOEN VDDR FB ldo
xfdac VDD VSS NBIAS F0 F1 F2 F3 F4 F5 F6 FB fdac
xro VDD VDDR VSS REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK TAPP TAPN DIVOUT REFCKB RFP RFN xro
xpd VDD VSS REFCK FBP FBN EARLY REFCKB RFP RFN bbpd
xob VDD VSS TAPP OUT TAPN outbuf
.ends mdll
