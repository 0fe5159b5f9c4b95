* ragexc analog core: every analog block of the stage, without the test logic
* The IREF pin is also the nmos cascode gate net (VBNC), see bias.

.subckt ragexc_core VDD VSS VMID IREF IN OUT ATEST EN_IN PARK_IN EN_TEST EN_SENSE SEL_S SEL_R

Xbias IREF EN_TEST vbn vbp vbpc xin itest_ref VDD VSS bias
Xinput xin xn xp VMID vbn IREF vbp vbpc VDD VSS input_ab
Xhalf_n OUT xn fn fn g_n g_n vbn IREF vbp vbpc VDD VSS half_n
Xhalf_p OUT xp fp fp g_p g_p vbn IREF vbp vbpc VDD VSS half_p
Xtest IN xin OUT VMID ATEST itest_ref EN_IN PARK_IN EN_SENSE SEL_S SEL_R VDD VSS test_path

* wire estimates
CW_OUT OUT VSS 0.3p
CW_XIN xin VSS 0.1p

.ends ragexc_core
