* xro: the multiplexed ring with its bank and select path (a parent: instances only; decks
* .include it, signoff does not list it as a cell).
*
* Ring (docs/architecture.md, Polarities): mux -> d1 -> d2 -> d3 -> d4, each wired OUTP -> INP and
*   OUTN -> INN, and d4 crossed back into the mux: d4.OUTN is the net FBP, d4.OUTP the net FBN, so
*   each half is a five-inverter loop and a rising REFP edge at the mux returns as a rising FBP
*   edge one ring period later ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-D).
* Nets: MP/MN mux outputs; D1P/D1N d1 outputs; D2P/D2N d2 outputs; OUTP/OUTN d3 outputs (ports, to
*   outbuf outside xro); FBP/FBN d4 outputs (ports, to the detector outside xro, and to the mux).
* Taps (each ring node carries one tap input, so the five stages see equal loads):
*   d1 -> sel (CKTAP = D1P, CKTAPB = D1N); d2 -> div8 (CK = D2P, CKB = D2N);
*   d3 -> OUTP/OUTN -> outbuf (outside); d4 -> FBP/FBN -> detector (outside) besides the mux;
*   the mux outputs have no tap: the mux carries its own dummy tap gates (see mux.spice).
* Banks: ten, one on every ring node of all five stages (the mux outputs included), so that the
*   five stages stay equal (docs/architecture.md, Ring taps: every ring node carries one bank);
*   the blocks page's "bank x8" counts the four dcells' nodes only. All ten share B0..B3.
* REFP/REFN from refbuf (stages sized as the ring's), SEL/SELB from sel (0 to 1.8 V).
* Wire loads of every net are counted in the block that drives it (mux, dcell, refbuf, sel, div8).
* Ports: the blocks page's order with REFCKB, REFP and REFN added at the end (docs/architecture.md):
*   REFP/REFN are the reference pair at the multiplexer input, which the detector takes as well.
* Simulated so far (tt only, block-development smoke deck with these instances and the refbuf,
*   sel, div8 and outbuf development cuts, VDDR from an ideal 1.2 V source, band 4, 80 MHz REF, open
*   loop): MODE = 0 runs free; MODE = 1 gives one SEL pulse each DIV cycle bracketing the REFP edge,
*   and one ring cycle in eight is shortened to the reference's timing. No other corner yet.
.subckt xro VDD VDDR VSS REF MODE RSTB B0 B1 B2 B3 FBP FBN REFCK OUTP OUTN DIV REFCKB REFP REFN
xrefbuf VDD VDDR VSS REF REFP REFN REFCK REFCKB refbuf
xmux VDDR VSS FBP FBN REFP REFN SEL SELB MP MN mux
xd1 VDDR VSS MP MN D1P D1N dcell
xd2 VDDR VSS D1P D1N D2P D2N dcell
xd3 VDDR VSS D2P D2N OUTP OUTN dcell
xd4 VDDR VSS OUTP OUTN FBN FBP dcell
xsel VDD VSS DIV D1P MODE SEL SELB D1N sel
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
