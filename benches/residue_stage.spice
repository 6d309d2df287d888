* Residue path with decisions forced from outside: logic, clock driver, MDAC, ring amplifiers, bias, correction
.subckt residue_stage INP INN OUTP OUTN VREFP VREFN VCM CLK RESET_N PD D1 D2 D3 D4 D5 D6 AMP VDD VAMP VSS

* D1 to D6 stand in for the six comparators' decisions, and GATEP and GATEN carry the MDAC's
* input switches alone
XLOGIC CLKG RESET_N PDL D1 D2 D3 D4 D5 D6 L1 LQ L2 CODE0 CODE1 CODE2 READY AMP AWAKE
+ VDD VSS control_logic
XCLOCK CLK PD RESET_N L1 LQ L2 AWAKE CLKG PDL AZ AZB P1 P1B P1E P1EB PQ PQB P2 P2B PDA PDAB VDD VSS
+ clock_driver

XMDAC INP INN VREFP VREFN SUMP SUMN OUTP OUTN D1 D2 D3 D4 D5 D6
+ P1 P1B P1E P1EB P2 P2B GATEP GATEN VDD VSS mdac
XAMPP SUMP OUTP VDZN VDZP AZ AZB PQB P2 P2B PDA VAMP VSS ring_amplifier
XAMPN SUMN OUTN VDZN VDZP AZ AZB PQB P2 P2B PDA VAMP VSS ring_amplifier
XBIAS VDZN VDZP PDA PDAB VDD VSS deadzone_bias
* the ladder loads the references as in the stage, and its taps drive no comparator
XLADDER VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 PDA PDAB VDD VSS reference_ladder
XCM OUTP OUTN SUMP SUMN VCM P1 P1B P2 P2B PDA PDAB VDD VSS common_mode_correction

* estimated wiring, as in the top level
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
CWVDZN VDZN VSS 10f
CWVDZP VDZP VSS 10f
.ends residue_stage
