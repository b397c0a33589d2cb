* stillwake_analog: control, bias, biquad and common-mode feedback, without the sequencer
* CLAMP_IN and FC_IN are the sequencer's outputs after their VCCD buffers.
.include stillwake_biquad.spice

.subckt stillwake_analog VDDA VSSA INP INN OUTP OUTN VCM EN CLAMP_IN FC_IN TRIM0 TRIM1 TRIM2 BIAS_OK
xctl VDDA VSSA EN CLAMP_IN FC_IN TRIM0 TRIM1 TRIM2 ENA ENB CLAMP CLAMPB FC FCB
+ T0 T1 T2 T3 T4 T5 T6 T7 stillwake_ctl
xbias VDDA VSSA ENA ENB FC FCB T0 T1 T2 T3 T4 T5 T6 T7 VBN VBP VCN VCP BIAS_OK stillwake_bias

xbq INP INN XP XN OUTP OUTN VCM CMCX CMCY VBN VBP VCP VCN CLAMP CLAMPB VDDA VSSA stillwake_biquad
xcmx XP XN ENB VCM CMCX VBN VDDA VSSA stillwake_cmfb
xcmy OUTP OUTN ENB VCM CMCY VBN VDDA VSSA stillwake_cmfb
.ends stillwake_analog
