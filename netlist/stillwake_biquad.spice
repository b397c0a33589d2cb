* stillwake_biquad: four transconductors on MIM integrators, with clamps
* G1 drives X from the input, G2 feeds Y back into X inverted (outputs crossed), G4 damps X
* (input and output on X, crossed), and G3 integrates X onto Y. CMCX and CMCY come from the
* common-mode cells one level up, which sense XP, XN, OUTP and OUTN.
.subckt stillwake_biquad INP INN XP XN OUTP OUTN VCM CMCX CMCY VBN VBP VCP VCN CLAMP CLAMPB VDDA VSSA
xg1 INP INN XP XN CMCX VBN VBP VCP VCN VDDA VSSA stillwake_gm
xg2 OUTP OUTN XN XP CMCX VBN VBP VCP VCN VDDA VSSA stillwake_gm
xg4 XP XN XN XP CMCX VBN VBP VCP VCN VDDA VSSA stillwake_gm
xg3 XP XN OUTP OUTN CMCY VBN VBP VCP VCN VDDA VSSA stillwake_gm

xclx XP XN VCM CLAMP CLAMPB VDDA VSSA stillwake_clamp
xcly OUTP OUTN VCM CLAMP CLAMPB VDDA VSSA stillwake_clamp

xcx XP XN VSSA stillwake_capx
xcy OUTP OUTN VSSA stillwake_capy

* wiring between the blocks, estimated
cwxp XP VSSA 20f
cwxn XN VSSA 20f
cwyp OUTP VSSA 15f
cwyn OUTN VSSA 15f
cwcx CMCX VSSA 15f
cwcy CMCY VSSA 10f
.ends stillwake_biquad
