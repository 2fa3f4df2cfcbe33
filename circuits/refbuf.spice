* refbuf: reference front end. REF (1.8 V, from the SoC's sky130_fd_sc_hd__clkbuf_2) into a
*   VDDR-swing differential pair REFP/REFN, which enters the reference path's copy stages in xro
*   (four dcell instances, each loaded as a ring stage, before the multiplexer's REF input), and
*   REFCK (full-swing 1.8 V, clocks the detector's first flip-flop and the logic) with its
*   complement REFCKB (clocks the resampling flip-flop on the falling reference edge).
* Ports: the blocks page's order with TAPP/TAPN added at the end: two dummy tap gates that xro puts
*   on the input pair of its last copy stage, where the ring's d4 input (d3's outputs) carries the
*   output buffer's tap (docs/architecture.md, Ring taps).
* Topology:
*   MP0/MN0: one input inverter on VDD, REF -> X (not REF), the only load on REF (about 7 fF).
*   From X, three branches:
*   - REFP/REFN: an inverter (MPT/MNT, X -> T = REF's phase) and an always-on transmission gate
*     (MNG/MPG, X -> C = not REF), both p 3.4 / n 1.7, matched in delay, drive a stage on VDDR with
*     dcell's devices (lvt NMOS W=6 L=0.18, PMOS 14 parallel 1 um fingers, cross-coupled nfet
*     W=0.8 / pfet 4 x 1 um): T -> REFN, C -> REFP; REFP rises with REF. This stage only brings the
*     reference to VDDR swing. Driven at 1.8 V, its falling half (an NMOS with a 1.8 V gate) is
*     faster than a ring stage's and its rising half is not, so its pair is skewed unlike the
*     ring's, and more so at low VDDR; it does not drive the multiplexer itself. Each dcell copy
*     in xro passes that skew error on with a gain of about -0.6 (docs/failures/21), so xro puts
*     four copies between this stage and the multiplexer. Its outputs carry no bank (with banks
*     the injected edge came 4 ps earlier at tt 27 C, VDDR 1.17 V, band 3, runs v3 and v6 of
*     tandemrail/refpath.py), one dummy tap gate each, and the first copy's gates.
*   - REFCK: ten inverters X -> K1 .. K10 (p 0.84 / n 0.42; K8, K9 p 1.68 / n 0.84; K10 p 3.36 /
*     n 1.68) and the driver MPK/MNK (p 6.0 / n 3.0): REFCK 93 ps before the REFP - REFN
*     crossing at tt 27 C, VDDR 1.17 V, band 3 (run ck_dev15 of tandemrail/refpath.py). These are
*     VDD-side delays and do not follow VDDR as the copy stages do: over the corners and VDDR REFCK
*     led the crossing by 93 to 485 ps (docs/runs/refpath.md, docs/failures/23). bbpd compares the
*     ring pair with the reference pair at the multiplexer (RP/RN) directly and needs REFCK only
*     to lead both, which it does at every point run.
*   - REFCKB: two inverters X -> B1 -> REFCKB (p 0.84 / n 0.42, then p 2.0 / n 1.0); its timing is
*     not critical (it resamples half a reference period later).
* Supply current: this stage and the copies switch at each reference edge, rising and falling
*   alike, so their VDDR charge comes twice a reference period in equal parts and its
*   reference-rate component nearly cancels: 0.4 to 3.1 uA at fref against 0.7 to 1.3 mA of ring
*   current in the development deck's lock decks (docs/runs/refpath.md).
* Sizes: VDD-side devices from the earlier block-development sweeps (benches/blocks/detector.py)
*   and the xro development deck tandemrail/refpath.py (tt 27 C). Table rows (tables/): the VDD
*   inverters all have p:n = 2: delay_inv.csv nfet_01v8 L = 0.15 wp_wn = 2: FO4 tpd 83.2 ps at
*   1.8 V (tphl 81.1, tplh 85.2 ps), delay_inv_ss.csv 107.0 ps at 1.71 V, delay_inv_ff.csv 67.3 ps
*   at 1.89 V. The VDDR stage (lvt NMOS at L = 0.18, p:n = 14/6 = 2.33) has no exact row; the
*   nfet_01v8_lvt L = 0.15 rows wp_wn = 2 / 3 give 176.2 / 172.3 ps at 1.2 V and 361.7 / 348.9 ps
*   at 1.0 V (tt). The REFCK chain was set by simulation; no table row sets it. VDD-side devices
*   use one finger each (some W/nf combinations of the kit's fets give far less current than nf
*   times one finger, docs/failures/03); the VDDR stage uses dcell's parallel 1 um fingers (m = N).
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + nf 0.29) on every device (W total, um).
* Wire loads (0.5 fF + 0.3 fF a terminal): inner nets count their own terminals; REFP/REFN their 6,
*   the dummy gate and the first copy's 2 gates; REFCK the first flip-flop's 3 clock gates and 2 of
*   the logic's clock input; REFCKB the resampler's 3 clock gates. TAPP/TAPN carry no wire load
*   here: the copy stage that drives them counts it (dcell).
.subckt refbuf VDD VDDR VSS REF REFP REFN REFCK REFCKB TAPP TAPN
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
XMPK1 K1 X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK1 K1 X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK2 K2 K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK2 K2 K1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK3 K3 K2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK3 K3 K2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK4 K4 K3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK4 K4 K3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK5 K5 K4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK5 K5 K4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK6 K6 K5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK6 K6 K5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK7 K7 K6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK7 K7 K6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK8 K8 K7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNK8 K8 K7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK9 K9 K8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNK9 K9 K8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK10 K10 K9 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNK10 K10 K9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPK REFCK K10 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNK REFCK K10 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB1 B1 X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1 B1 X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2 REFCKB B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 REFCKB B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy tap gates: on the own outputs, and on the last copy stage's input pair (TAPP/TAPN)
XMNDP VSS REFP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDN VSS REFN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDTP VSS TAPP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDTN VSS TAPN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads: 0.5 fF + 0.3 fF per device terminal on the net
Ccw_X X VSS 3.5f
Ccw_K1 K1 VSS 1.7f
Ccw_K2 K2 VSS 1.7f
Ccw_K3 K3 VSS 1.7f
Ccw_K4 K4 VSS 1.7f
Ccw_K5 K5 VSS 1.7f
Ccw_K6 K6 VSS 1.7f
Ccw_K7 K7 VSS 1.7f
Ccw_K8 K8 VSS 1.7f
Ccw_K9 K9 VSS 1.7f
Ccw_K10 K10 VSS 1.7f
Ccw_T T VSS 1.7f
Ccw_C C VSS 1.7f
Ccw_B1 B1 VSS 1.7f
Ccw_REFP REFP VSS 3.2f
Ccw_REFN REFN VSS 3.2f
Ccw_REFCK REFCK VSS 2.6f
Ccw_REFCKB REFCKB VSS 2f
.ends refbuf
