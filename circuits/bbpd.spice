* bbpd: the 1-bit bang-bang phase detector, two sense-amplifier flip-flops (a parent: instances only).
*
* Topology ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-A, Fig. 8):
*   x1 compares the ring's pair DP/DN (FBP/FBN) with the reference pair RP/RN (REFP/REFN at the
*   multiplexer input), both VDDR swing, each through one of saff's two identical crossing
*   comparators, clocked by CK (REFCK), which rises before either crossing: it decides which pair
*   crossed first. DP/DN and RP/RN carry the same load: one pfet gate (W=20 L=0.15) a pin.
*   x2 resamples x1's full-swing Q1/QB1 at the rising edge of CKB (REFCKB, the falling reference
*   edge), half a reference period later, so that x1's output load and its metastable outcomes do
*   not reach the logic; its second pair takes QB1/Q1, so its sense stage compares Q1 with QB1.
*   EARLY = x2.Q: 1 when the ring's edge came before the reference edge (ring fast).
* Wire loads of Q1/QB1 are counted in saff (the driver); EARLY's in saff too.
* Simulated: bench detector (docs/runs/detector.md).
.subckt bbpd VDD VSS CK DP DN EARLY CKB RP RN
x1 VDD VSS CK DP DN Q1 QB1 RP RN saff
x2 VDD VSS CKB Q1 QB1 EARLY LATEB QB1 Q1 saff
.ends bbpd
