* bbpd: the 1-bit bang-bang phase detector, two sense-amplifier flip-flops (a parent: instances only).
*
* Topology ("Clock Multiplication Techniques Using Digital MDLLs", Section IV-A, Fig. 8):
*   x1 samples DP/DN (the ring's FBP/FBN, VDDR swing) at the rising edge of CK (REFCK);
*   x2 resamples x1's full-swing Q1/QB1 at the rising edge of CKB (REFCKB, the falling reference
*   edge), half a reference period later, so that x1's output load and its metastable outcomes do
*   not reach the logic and x1's decision node sees a fixed load whatever the logic does.
*   EARLY = x2.Q: 1 when DP was already above DN at the sampling instant (ring early, ring fast).
* RP/RN (added ports): the reference pair at the multiplexer input (VDDR domain). This version does
*   not use them: they are for a first flip-flop that compares the two pairs (docs/runs/detector.md).
* Wire loads of Q1/QB1 are counted in saff (the driver); EARLY's in saff too.
.subckt bbpd VDD VSS CK DP DN EARLY CKB RP RN
x1 VDD VSS CK DP DN Q1 QB1 saff
x2 VDD VSS CKB Q1 QB1 EARLY LATEB saff
.ends bbpd
