* xro: the multiplexed ring with its bank, its select path and its matched reference path (a
* parent: instances only; decks .include it, signoff does not list it as a cell).
*
* Ring (docs/architecture.md, Polarities): mux -> d1 -> d2 -> d3 -> d4, each wired OUTP -> INP and
*   OUTN -> INN, and d4 crossed back into the mux: d4.OUTN is the net FBP, d4.OUTP the net FBN, so
*   each half is a five-inverter loop and a rising REFP edge at the mux returns as a rising FBP
*   edge one ring period later ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-D).
* Nets: MP/MN mux outputs; D1P/D1N d1 outputs; D2P/D2N d2 outputs; OUTP/OUTN d3 outputs (ports, to
*   outbuf outside xro); FBP/FBN d4 outputs (ports, to the detector outside xro, and to the mux).
* Matched reference path (the same paper, Section IV-D, Fig. 11): refbuf brings REF to a VDDR-swing
*   pair R0P/R0N; four instances of dcell follow, xrc1 (R0 -> R1), xrc2 (R1 -> R2), xrc3 (R2 -> RA)
*   and xrc4 (RA -> REFP/REFN), xrc4 wired as d4 is (RAN at INP, RAP at INN, REFP on OUTN, as d4
*   puts FBP on OUTN), so REFP rises with REF. The copies' outputs carry what the ring's do: R1,
*   R2 and RA a bank and the next stage's gates, RA also a tap gate (refbuf's TAPP/TAPN dummies,
*   where d3's outputs carry the output buffer's input); REFP/REFN (as FBP/FBN) a bank, the mux's
*   REF inputs (the same devices as its FB inputs) and the detector's RP/RN (which bbpd is to load
*   as DP/DN load FBP/FBN). Being instances of dcell, the copies follow any resize of dcell, and
*   their banks follow the band, so the multiplexer's two inputs see edges of the same shape from
*   the same kind of stage.
*   Why four: refbuf's first VDDR stage is driven at 1.8 V, and its pair's skew differs from the
*   ring's, more at low VDDR; a dcell copy passes that error on with a gain of about -0.6
*   (docs/failures/21). Where the injected edge left the multiplexer against the ring's own edge
*   (tt 27 C; band 0 at VDDR 0.95 V / band 15 at 1.35 V): two copies +17.3 / -4.4 ps, four copies
*   +6.6 / -4.6 ps (runs s7 and dev9 of tandemrail/refpath.py); other first stages tried (docs/
*   runs/refpath.md) did no better over VDDR.
* Taps (each ring node carries one tap input, so the five stages see equal loads):
*   mux -> sel's select window (WTAP = MP, WTAPB = MN); d1 -> sel's flip-flop clock (CKTAP =
*   D1P, CKTAPB = D1N); d2 -> div8 (CK = D2P, CKB = D2N); d3 -> OUTP/OUTN -> outbuf (outside);
*   d4 -> FBP/FBN -> detector (outside) besides the mux. sel takes the mux outputs, one stage
*   earlier than d1, so that its window closes before the ring's next edge reaches the mux
*   (docs/failures/87); the mux outputs' dummy tap gates gave way to it.
* Banks: eighteen. Ten, one on every ring node of all five stages (the mux outputs included), so
*   that the five stages stay equal (docs/architecture.md, Ring taps: every ring node carries one
*   bank); the blocks page's "bank x8" counts the four dcells' nodes only. Eight on the reference
*   copies' outputs (R1, R2, RA, REFP, both halves), so that their edges follow the band as the
*   ring's do. All eighteen share B0..B3. The reference path's instances are named xrc* (copies)
*   and xrb_* (their banks), apart from the ring's xd* and xbk_*.
* SEL/SELB from sel (0 to 1.8 V). Wire loads of every net are counted in the block that drives it
*   (mux, dcell, refbuf, sel, div8).
* Ports: the blocks page's order with REFCKB, REFP and REFN added at the end (docs/architecture.md):
*   REFP/REFN are the reference pair at the multiplexer input, which the detector takes as well.
* Simulated (tandemrail/refpath.py: xro with these instances, VDDR from a source through 1 ohm with
*   30 pF of MIM bypass, MODE = 1, a static band, REF at 1/8 of the ring's measured frequency
*   through a clkbuf_2, the detector, output buffer and DIV loads as in mdll; run folders
*   build/dev/refpath/runs/f15*): tt 27 C at band 0 / 7 / 15 and VDDR 0.95 / 1.17 / 1.35 V;
*   tt, ss and ff at -40 C and 125 C at band 0 (0.95 V, or 1.1 V at -40 C, where 0.95 V runs the
*   ring at about 180 MHz) and band 15 (1.35 V). The injected edge left the multiplexer within
*   -8.0 to +6.5 ps of the ring's own edge wherever the ring ran at 350 to 810 MHz (-20.8 ps at
*   band 15, ss -40 C, a ring at 327 MHz); docs/runs/refpath.md has every figure. Not simulated
*   with mismatch, nor extracted. The closed loop (bench loop) on this ring's schematic locked at
*   all six of its points in the development runs 100-105 of docs/runs/loop.md.
.subckt xro VDD VDDR VSS REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK OUTP OUTN DIV REFCKB REFP REFN
xrefbuf VDD VDDR VSS REF R0P R0N REFCK REFCKB RAP RAN refbuf
xrc1 VDDR VSS R0P R0N R1P R1N dcell
xrb_r1p R1P VSS B0 B1 B2 B3 bank
xrb_r1n R1N VSS B0 B1 B2 B3 bank
xrc2 VDDR VSS R1P R1N R2P R2N dcell
xrb_r2p R2P VSS B0 B1 B2 B3 bank
xrb_r2n R2N VSS B0 B1 B2 B3 bank
xrc3 VDDR VSS R2P R2N RAP RAN dcell
xrc4 VDDR VSS RAN RAP REFN REFP dcell
xrb_rap RAP VSS B0 B1 B2 B3 bank
xrb_ran RAN VSS B0 B1 B2 B3 bank
xrb_refp REFP VSS B0 B1 B2 B3 bank
xrb_refn REFN VSS B0 B1 B2 B3 bank
xmux VDDR VSS FBP FBN REFP REFN SEL SELB MP MN mux
xd1 VDDR VSS MP MN D1P D1N dcell
xd2 VDDR VSS D1P D1N D2P D2N dcell
xd3 VDDR VSS D2P D2N OUTP OUTN dcell
xd4 VDDR VSS OUTP OUTN FBN FBP dcell
xsel VDD VSS DIV D1P MODE SEL SELB D1N MP MN sel
xdiv8 VDD VSS D2P RSTB DIV D2N div8
xbk_mp MP VSS B0 B1 B2 B3 bank
xbk_mn MN VSS B0 B1 B2 B3 bank
xbk_d1p D1P VSS B0 B1 B2 B3 bank
xbk_d1n D1N VSS B0 B1 B2 B3 bank
xbk_d2p D2P VSS B0 B1 B2 B3 bank
xbk_d2n D2N VSS B0 B1 B2 B3 bank
xbk_outp OUTP VSS B0 B1 B2 B3 bank
xbk_outn OUTN VSS B0 B1 B2 B3 bank
xbk_fbp FBP VSS B0 B1 B2 B3 bank
xbk_fbn FBN VSS B0 B1 B2 B3 bank
.ends xro
