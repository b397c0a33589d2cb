* stillwake_lines: control, bias and tuning loop, which together set VBN, VBP, VCN and VCP
* The loop's integrator output CT and its sample-and-hold input XG are separate ports: the macro
* joins them, and the tuning-loop bench opens the loop between them.
.subckt stillwake_lines VDDA VSSA VCM EN_IN CLAMP_IN FC_IN TRIM0 TRIM1 TRIM2 CHOP_IN SMP_IN
+ ENA ENB CLAMP CLAMPB FC FCB BIAS_OK VBN VBP VCN VCP CT XG
xctl VDDA VSSA EN_IN CLAMP_IN FC_IN TRIM0 TRIM1 TRIM2 ENA ENB CLAMP CLAMPB FC FCB
+ T0 T1 T2 T3 T4 T5 T6 T7 CHOP_IN SMP_IN CK CKB SMP stillwake_ctl
xbias VDDA VSSA ENA ENB FC FCB T0 T1 T2 T3 T4 T5 T6 T7 VBN VBP VCN VCP BIAS_OK NG PCASX stillwake_bias
xtune ENA ENB BIAS_OK SMP T0 T1 T2 T3 T4 T5 T6 T7 NG PCASX XG VDDA VSSA CLAMPB CK CKB VCM VBN VBP VCP VCN CT
+ stillwake_tune

* core current and scaled feed between bias and loop, estimated
cwng NG VSSA 10f
cwpx PCASX VSSA 10f
.ends stillwake_lines
