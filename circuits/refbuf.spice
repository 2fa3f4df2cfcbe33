* refbuf: reference front end. REF (1.8 V, from the SoC's sky130_fd_sc_hd__clkbuf_2) into the ring's
*   differential reference REFP/REFN (VDDR swing, ring-stage slopes, into the mux's REF input), and
*   REFCK (full-swing 1.8 V, clocks the detector's first flip-flop and the logic) with its
*   complement REFCKB (clocks the resampling flip-flop on the falling reference edge).
* Topology:
*   MP0/MN0: one input inverter on VDD, REF -> X (not REF), the only load on REF (about 7 fF).
*   From X, three branches of equal depth:
*   - REFP/REFN: an inverter (MPT/MNT, X -> T = REF's phase) and an always-on transmission gate
*     (MNG/MPG, X -> C = not REF), both p 3.4 / n 1.7, matched in delay, drive a stage sized
*     exactly as dcell (circuits/dcell.spice as of this file: lvt NMOS W=6 L=0.18, PMOS 14 parallel
*     1 um fingers (m = 14), cross-coupled nfet W=0.8 / pfet 4 x 1 um) on VDDR: T -> REFN,
*     C -> REFP; the cross-coupled pair aligns the two halves. REFP rises with REF
*     (docs/architecture.md, Polarities). If dcell is resized, copy its sizes here and re-trim.
*   - REFCK: one inverter MPK/MNK (p 6.0 / n 3.0), X -> REFCK.
*   - REFCKB: two inverters X -> B1 -> REFCKB (p 0.84 / n 0.42, then p 2.0 / n 1.0); its timing is
*     not critical (it resamples half a reference period later).
* Timing (the design goal): the detector's decision instant, REFCK's edge plus the flip-flop's
*   aperture (about 76 ps at tt, VDDR = 1.19 V, band 3), must equal REFP/REFN's differential crossing at the
*   mux input. The REFP branch has one VDDR stage only, driven at full swing: a second, VDDR-driven
*   stage (ring-like input edges) was simulated and made REFP's delay vary by 130 ps over VDDR 1.0
*   to 1.35 V against 50 ps for the flip-flop's aperture, and needed more VDD-side delay in REFCK,
*   which tracks the VDDR stages poorly over process; one stage keeps both paths short. The trim
*   is the T/C drivers, which set X's load and so REFCK's delay against REFP's. First trimmed at
*   band 7, VDDR 1.2 V (p 3.8 / n 1.9: +0.7 ps; 3.0 / 1.5 gave -11.7 ps, 4.0 / 2.0 +3.0 ps, tt),
*   then moved to the loop's own operating point at 640 MHz, tt (band 3, VDDR about 1.165 V). On
*   the block bench p 4.5 / n 2.25 gave -1.2 ps there (p 3.8 / n 1.9: -8.3 ps); in the closed loop,
*   though, a sweep of the integral code with the detector's decisions recorded (development deck,
*   ring and detector as transistors, tt) put the early/late threshold at FB - REF = +10 to +17 ps
*   with p 4.5 / n 2.25: the block bench reads about 14 ps early against the loop, a discrepancy not
*   yet explained (docs/failures/04-detector-offset-operating-point.md). The trim is now set from
*   the loop: p 3.4 / n 1.7, about 13 ps earlier than p 4.5 / n 2.25 by the bench's slope.
*   The figures below are of the first trim (p 3.8 / n 1.9) unless stated.
*   Simulated with benches/blocks/detector.py (mux from circuits/mux.spice, SEL = 1; band 7 on the
*   replica and mux nodes): decision instant minus REFP crossing at VDDR 1.2 V: tt +0.7 ps,
*   ss +6.1 ps, ff -3.2 ps; at tt, VDDR 1.0 V +28.1 ps and 1.35 V -12.1 ps (the lvt input pair's
*   aperture follows VDDR), band 0 -16.3 ps and band 15 +14.8 ps (the FB edge rate moves the
*   aperture); prior state of the first flip-flop 1 instead of 0: +0.55 ps (11 steps). Not yet
*   simulated: mismatch, other VDDR at ss/ff, the loop's own VDDR at lock.
*   Because REFP's stage is driven at 1.8 V, its falling half (REFN, NMOS with a 1.8 V gate) is
*   faster than a ring stage's; REFP's rising half matches a dcell's pull-up. The ring's FB edge also
*   carries a bank (band-dependent); REFP carries no bank: the slopes match a ring stage's only
*   approximately.
* Sizes: block-development sweeps with benches/blocks/detector.py (tt 27 C). Table rows (tables/):
*   the VDD inverters (MP0/MN0 4/2, T/C drivers 4.5/2.25, MPK/MNK 6/3, B chain 0.84/0.42 and 2/1)
*   all have p:n = 2: delay_inv.csv nfet_01v8 L = 0.15 wp_wn = 2: FO4 tpd 83.2 ps at 1.8 V (tphl
*   81.1, tplh 85.2 ps), delay_inv_ss.csv 107.0 ps at 1.71 V, delay_inv_ff.csv 67.3 ps at 1.89 V.
*   The dcell copy on VDDR (lvt NMOS at L = 0.18, p:n = 14/6 = 2.33) has no exact row; the nfet_01v8_lvt
*   L = 0.15 rows wp_wn = 2 / 3 give 176.2 / 172.3 ps at 1.2 V and 361.7 / 348.9 ps at 1.0 V (tt),
*   187.9 / 188.5 ps (ss) and 163.5 / 156.1 ps (ff) at 1.2 V. The T/C trim (X's load against REFP)
*   was set by simulation; no table row sets it. VDD-side devices use one finger each: some
*   W/nf combinations of the kit's fets give far less current than nf times one finger (pfet W=6 nf=3
*   gave 13 %, W=4 nf=4 29 %, tt, ngspice 45); the dcell copy uses dcell's parallel 1 um fingers
*   (m = N).
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device (W total, um).
* Wire loads (0.5 fF + 0.3 fF a terminal): inner nets count their own terminals; REFP/REFN add the
*   mux's 2 gates, REFCK the first flip-flop's 3 clock gates and 2 of the logic's clock input,
*   REFCKB the resampler's 3 clock gates.
.subckt refbuf VDD VDDR VSS REF REFP REFN REFCK REFCKB
XMP0 X REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0 X REF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT T X VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMNT T X VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMNG C VDD X VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPG C VSS X VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMN1B REFN T VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1B REFN T VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14
XMN2B REFP C VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2B REFP C VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14
XMN3B REFN REFP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP3B REFN REFP VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMN4B REFP REFN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP4B REFP REFN VDDR VDDR sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMPK REFCK X VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNK REFCK X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB1 B1 X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1 B1 X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2 REFCKB B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 REFCKB B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
Ccw_X X VSS 3.5f
Ccw_T T VSS 1.7f
Ccw_C C VSS 1.7f
Ccw_B1 B1 VSS 1.7f
Ccw_REFP REFP VSS 2.9f
Ccw_REFN REFN VSS 2.9f
Ccw_REFCK REFCK VSS 2.6f
Ccw_REFCKB REFCKB VSS 2f
.ends refbuf
