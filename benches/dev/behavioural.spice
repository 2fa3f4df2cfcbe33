* NOT A SIGN-OFF BENCH. Behavioural stand-ins for the MDLL's leaf blocks, for the development deck
* benches/dev/loop_dev.py only: they close the loop before the transistor blocks are in, and each
* is swapped for its transistor netlist one at a time. They use ideal controlled sources, XSPICE
* digital gates and ideal capacitors, which no product netlist may hold. Ports equal the blocks'.
*
* Electrical targets copied from docs/architecture.md: VCTRL(L) = 0.88 + 0.0375 L V, VDDR follows
* VCTRL, ring stage delay about T/10, band 0 fastest.

.param bh_k=20
.func bh_on(x) {0.5*(1+tanh(bh_k*(x-0.9)))}
.func bh_inv(x, s) {s*(0.5-0.5*tanh(bh_k*(x-s/2)/s))}
.func bh_g(s) {118u*pow(max(s-0.35,0.01),1.3)}

* ---- tuning path ----
.subckt bias VDD VSS EN NBIAS
b1 NBIAS VSS v = 0.6*0.5*(1+tanh(bh_k*(v(EN)-0.9)))
.ends bias

.subckt idac VDD VSS NBIAS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IOUT
* IOUT = Iu (199.5 + L), Iu = 0.57 uA, from VDD into lpf: VCTRL = 1.137 + 0.0057 L V (as the transistor
* idac); the stand-in has no dumped current
b1 VDD IOUT i = 0.57u*(199.5*bh_on(v(NBIAS)+0.6) + bh_on(v(T0))+bh_on(v(T1))+bh_on(v(T2))+bh_on(v(T3))
+ +bh_on(v(T4))+bh_on(v(T5))+bh_on(v(T6))+bh_on(v(T7))+bh_on(v(T8))+bh_on(v(T9))+bh_on(v(T10))+bh_on(v(T11))
+ +bh_on(v(T12))+bh_on(v(T13)))
.ends idac

.subckt lpf VDD VSS IIN VCTRL
* 1.65 MHz, 36 dB at 40 MHz, 105 ns group delay
r0 IIN VSS 10k
r1 IIN n1 10k
c1 n1 VSS 3p
r2 n1 VCTRL 10k
c2 VCTRL VSS 1.5p
.ends lpf

.subckt ldo VDD VSS NBIAS VCTRL EN VDDR FB
* FB takes VDDR through RF: a current I sunk from FB sets VDDR = VCTRL + RF I (the fine path)
b1 vin VSS v = (v(VCTRL)+v(VDDR)-v(FB))*0.5*(1+tanh(bh_k*(v(EN)-0.9)))
r1 vin VDDR 20
c1 VDDR VSS 20p
rf VDDR FB 2.9k
.ends ldo

.subckt fdac VDD VSS NBIAS F0 F1 F2 F3 F4 F5 F6 IFB
* I(IFB) = (code + 215) x 5.2 nA sunk from IFB (circuits/fdac.spice at tt 27 C)
b1 IFB VSS i = 5.2n*(215+bh_on(v(F0))+2*bh_on(v(F1))+4*bh_on(v(F2))+8*bh_on(v(F3))
+ +16*bh_on(v(F4))+32*bh_on(v(F5))+64*bh_on(v(F6)))
.ends fdac

* ---- reference front end ----
.subckt refbuf VDD VDDR VSS REF REFP REFN REFCK REFCKB
b1 p0 VSS v = v(VDDR)*bh_on(v(REF))
b2 n0 VSS v = v(VDDR)*(1-bh_on(v(REF)))
b3 c0 VSS v = v(VDD)*bh_on(v(REF))
b4 cb0 VSS v = v(VDD)*(1-bh_on(v(REF)))
r1 p0 REFP 1k
r2 n0 REFN 1k
r3 c0 REFCK 1k
r4 cb0 REFCKB 1k
c1 REFP VSS 40f
c2 REFN VSS 40f
c3 REFCK VSS 40f
c4 REFCKB VSS 40f
.ends refbuf

* ---- ring ----
* Each half of a stage: an inverter as a first-order lag whose conductance rises with VDDR.
.subckt dcell VDDR VSS INP INN OUTP OUTN
b1 VSS OUTN i = bh_g(v(VDDR))*(bh_inv(v(INP),v(VDDR))-v(OUTN))
b2 VSS OUTP i = bh_g(v(VDDR))*(bh_inv(v(INN),v(VDDR))-v(OUTP))
c1 OUTN VSS 20f
c2 OUTP VSS 20f
.ends dcell

.subckt mux VDDR VSS FBP FBN REFP REFN SEL SELB OUTP OUTN
b1 VSS OUTN i = bh_g(v(VDDR))*(bh_inv(bh_on(v(SEL))*v(REFP)+(1-bh_on(v(SEL)))*v(FBP),v(VDDR))-v(OUTN))
b2 VSS OUTP i = bh_g(v(VDDR))*(bh_inv(bh_on(v(SEL))*v(REFN)+(1-bh_on(v(SEL)))*v(FBN),v(VDDR))-v(OUTP))
c1 OUTN VSS 20f
c2 OUTP VSS 20f
.ends mux

.subckt bank X VSS B0 B1 B2 B3
* ideal switches, each to 2^k unit capacitors of 1.5 fF
s0 X n0 B0 VSS bh_sw
c0 n0 VSS 1.5f
s1 X n1 B1 VSS bh_sw
c1 n1 VSS 3f
s2 X n2 B2 VSS bh_sw
c2 n2 VSS 6f
s3 X n3 B3 VSS bh_sw
c3 n3 VSS 12f
.model bh_sw sw(vt=0.9 vh=0.05 ron=200 roff=1e10)
.ends bank

* ---- divider and select (XSPICE digital) ----
.model bh_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model bh_adc9 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model bh_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model bh_not d_inverter(rise_delay=10p fall_delay=10p)
.model bh_and d_and(rise_delay=20p fall_delay=20p)
.model bh_pd d_pulldown(load=1f)

.subckt div8 VDD VSS CK RSTB DIV CKB
az zero bh_pd
b1 ckd VSS v = v(CK)-v(CKB)
a1 [ckd] [d_ck] bh_adc
a2 [RSTB] [d_rstb] bh_adc9
a3 d_rstb d_rst bh_not
a4 nq1 d_ck zero d_rst q1 nq1 bh_dff
a6 nq2 nq1 zero d_rst q2 nq2 bh_dff
a8 nq3 nq2 zero d_rst q3 nq3 bh_dff
a10 [q3] [DIV] bh_dac
.ends div8

.subckt sel VDD VSS DIV CKTAP MODE SEL SELB CKTAPB WTAP WTAPB
* WTAP/WTAPB (the transistor sel's select-window tap on the mux outputs) are not used here
az zero bh_pd
b1 ckd VSS v = v(CKTAP)-v(CKTAPB)
a1 [ckd] [d_ck] bh_adc
a2 [DIV MODE] [d_div d_mode] bh_adc9
a3 d_ck d_nck bh_not
a4 d_div d_nck zero zero q1 nq1 bh_dff
a5 q1 d_nck zero zero q2 nq2 bh_dff
a6 [q1 nq2 d_mode d_ck] d_s bh_and4
a7 d_s d_sb bh_not
a8 [d_s d_sb] [SEL SELB] bh_dac
.model bh_and4 d_and(rise_delay=40p fall_delay=40p)
.ends sel

* ---- detector ----
.subckt saff VDD VSS CK D DB Q QB
az zero bh_pd
b1 dd VSS v = v(D)-v(DB)
a1 [dd] [d_d] bh_adc
a2 [CK] [d_ck] bh_adc9
a3 d_d d_ck zero zero d_q d_nq bh_dff
a4 [d_q d_nq] [Q QB] bh_dac
.ends saff

* ---- output buffer ----
.subckt outbuf VDD VSS IN OUT INB
b1 o0 VSS v = v(VDD)*0.5*(1+tanh(bh_k*(v(IN)-v(INB))))
r1 o0 OUT 100
.ends outbuf
