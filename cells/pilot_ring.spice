* pilot-ring, first 2.5-bit pipeline stage (top level, included by the benches)
.subckt pilot_ring INP INN OUTP OUTN VREFP VREFN VCM CLK RESET_N PD CODE0 CODE1 CODE2 READY AMP
+ VDD VSS

* clocks, power-down and logic
XCLOCK CLK PD RESET_N L1 LQ L2 AWAKE CLKG PDL AZ AZB P1 P1B P1E P1EB PQ PQB P2 P2B PDA PDAB VDD VSS
+ clock_driver
XLOGIC CLKG RESET_N PDL D1 D2 D3 D4 D5 D6 L1 LQ L2 CODE0 CODE1 CODE2 READY AMP AWAKE VDD VSS
+ control_logic

* sub-ADC
XLADDER VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 PDA PDAB VDD VSS reference_ladder
XCMP1 INP INN TAP1 TAP6 P1 P1B P1E P1EB PQ PQB GATEP GATEN D1 VDD VSS comparator
XCMP2 INP INN TAP2 TAP5 P1 P1B P1E P1EB PQ PQB GATEP GATEN D2 VDD VSS comparator
XCMP3 INP INN TAP3 TAP4 P1 P1B P1E P1EB PQ PQB GATEP GATEN D3 VDD VSS comparator
XCMP4 INP INN TAP4 TAP3 P1 P1B P1E P1EB PQ PQB GATEP GATEN D4 VDD VSS comparator
XCMP5 INP INN TAP5 TAP2 P1 P1B P1E P1EB PQ PQB GATEP GATEN D5 VDD VSS comparator
XCMP6 INP INN TAP6 TAP1 P1 P1B P1E P1EB PQ PQB GATEP GATEN D6 VDD VSS comparator

* residue amplifier
XMDAC INP INN VREFP VREFN SUMP SUMN OUTP OUTN D1 D2 D3 D4 D5 D6 P1 P1B P1E P1EB P2 P2B
+ GATEP GATEN VDD VSS mdac
XBIAS VDZN VDZP PDA PDAB VDD VSS deadzone_bias
XAMPP SUMP OUTP VDZN VDZP AZ AZB PQB P2 P2B PDA VDD VSS ring_amplifier
XAMPN SUMN OUTN VDZN VDZP AZ AZB PQB P2 P2B PDA VDD VSS ring_amplifier
XCM OUTP OUTN SUMP SUMN VCM P1 P1B P2 P2B PDA PDAB VDD VSS common_mode_correction

* estimated wire loads between blocks, until the layout replaces them
CWP1 P1 VSS 30f
CWP1B P1B VSS 30f
CWP1E P1E VSS 20f
CWP1EB P1EB VSS 20f
CWAZ AZ VSS 10f
CWAZB AZB VSS 10f
CWPQ PQ VSS 20f
CWPQB PQB VSS 20f
CWP2 P2 VSS 30f
CWP2B P2B VSS 30f
CWAWAKE AWAKE VSS 10f
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
CWVDZN VDZN VSS 10f
CWVDZP VDZP VSS 10f
CWD1 D1 VSS 5f
CWD2 D2 VSS 5f
CWD3 D3 VSS 5f
CWD4 D4 VSS 5f
CWD5 D5 VSS 5f
CWD6 D6 VSS 5f
.ends pilot_ring
