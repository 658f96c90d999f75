* sortapsense: wake-on-tap detector, analog top level (IHP SG13G2, sg13_lv).
* PAD -> lna (capacitive-feedback amplifier, 35.9 dB) -> x -> bpf (2nd-order high-pass near
* 290 Hz and low-pass near 1.45 kHz, gain 1.3) -> xf -> neo_core (psi = x'^2 - x*x'', a
* current) -> comparator against Ith = Iu*(4 + CODE) from the 5-bit DAC -> DET. TAPIN
* reaches the amplifier input through Ct = Cin/100 while TEST_EN is high (production trim).
* IREF = 100 nA and the code bits C4..C0 come from outside (the bench, later the trim logic).
* Only instances of leaves and levels; every net between blocks is named for its signal.
.include lna.spice
.include neo_core.spice
.subckt sortapsense VDD VSS PAD TAPIN TEST_EN IREF C4 C3 C2 C1 C0 DET
xbias VDD VSS IREF VCM VPR IB_OTA IB_LPF IB_D1 IB_D2 IB_M1 IB_M2 IB_CMP IU bias
xlna VDD VSS PAD TAPIN TEST_EN VCM IB_OTA VPR XP XN lna
xbpf VDD VSS XP XN XFP XFN IB_LPF bpf
xneo VDD VSS XFP XFN VCM IB_D1 IB_D2 IB_M1 IB_M2 IPSI neo_core
xdac VDD VSS IU C4 C3 C2 C1 C0 HYS ITH idac
xcomp VDD VSS IPSI ITH IB_CMP DET HYS comp
.ends sortapsense
