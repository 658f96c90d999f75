* lna: the capacitive-feedback amplifier, ota + lna_fb (Cin 80 pF, Cf 1.28 pF: 35.9 dB; fL about 6 Hz; fH about 45 kHz).
* Joins SUMP/INP and SUMN/INN (the differential loop, broken there by ota_stb) and
* CMO/CMI (the common-mode loop, broken there by lna_cmfb_stb); lna_fb's INN side is
* tied to VSS. Only instances and nets.
.subckt lna VDD VSS PAD TAPIN TEST_EN VCM IB VPR OUTP OUTN
xota VDD VSS SUMP SUMN OUTP OUTN VCM IB CM CM ota
xfb VDD VSS PAD VSS SUMP SUMN OUTP OUTN TAPIN TEST_EN VPR lna_fb
.ends lna
