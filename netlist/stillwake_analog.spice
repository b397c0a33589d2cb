* stillwake_analog: bias lines with their tuning loop, biquad and common-mode feedback, without the sequencer
* CLAMP_IN, FC_IN, CHOP_IN and SMP_IN are the sequencer's outputs after their VCCD buffers.
.include stillwake_lines.spice
.include stillwake_biquad.spice

.subckt stillwake_analog VDDA VSSA INP INN OUTP OUTN VCM EN CLAMP_IN FC_IN TRIM0 TRIM1 TRIM2 BIAS_OK
+ CHOP_IN SMP_IN
xlines VDDA VSSA VCM EN CLAMP_IN FC_IN TRIM0 TRIM1 TRIM2 CHOP_IN SMP_IN
+ ENA ENB CLAMP CLAMPB FC FCB BIAS_OK VBN VBP VCN VCP CT CT stillwake_lines

xbq INP INN XP XN OUTP OUTN VCM CMCX CMCY VBN VBP VCP VCN CLAMP CLAMPB VDDA VSSA stillwake_biquad
xcmx XP XN ENB VCM CMCX VBN VDDA VSSA stillwake_cmfb
xcmy OUTP OUTN ENB VCM CMCY VBN VDDA VSSA stillwake_cmfb
.ends stillwake_analog
