* phase timing at xth.p1e, xth.p1, xth.p2 (Xth.Xclk outputs), edges between 925 and 1125 ns, needs .param vdd
.meas tran phase_p1e_fall when v(xth.p1e)='vdd/2' fall=1 from=925n to=1125n
.meas tran phase_p1_fall when v(xth.p1)='vdd/2' fall=1 from=925n to=1125n
.meas tran phase_p2_rise when v(xth.p2)='vdd/2' rise=1 from=925n to=1125n
.meas tran phase_p2_fall when v(xth.p2)='vdd/2' fall=1 from=925n to=1125n
.meas tran phase_p1_rise when v(xth.p1)='vdd/2' rise=1 from=925n to=1125n
.meas tran p1e_lead_ns param='(phase_p1_fall-phase_p1e_fall)*1e9'
.meas tran gap_fall_ns param='(phase_p2_rise-phase_p1_fall)*1e9'
.meas tran gap_rise_ns param='(phase_p1_rise-phase_p2_fall)*1e9'
