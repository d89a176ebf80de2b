* GENERATOR
* A floating coil: its EMF behind 1 kOhm between the two plates, and only insulation leakage to ground.
VGEN EMF GENN sin(0 {vamp} {fgen})
RGEN EMF GENP 1k
RLEAK GENN 0 100meg

* FLYING CAPACITORS
* 1 uF each with 0.1 Ohm ESR
RA1 CA1T A1 0.1
CA1 A1 GENN 1u
RA2 CA2T A2 0.1
CA2 A2 CA2B 1u
RA3 CA3T A3 0.1
CA3 A3 CA3B 1u
RA4 CA4T A4 0.1
CA4 A4 CA4B 1u
RB1 CB1T B1 0.1
CB1 B1 GENP 1u
RB2 CB2T B2 0.1
CB2 B2 CB2B 1u
RB3 CB3T B3 0.1
CB3 B3 CB3B 1u
RB4 CB4T B4 0.1
CB4 B4 CB4B 1u

* STORAGE AND OUTPUT CAPACITORS
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n
ROUT VOUT OUT 0.05
COUT OUT 0 1n

* SYSTEM SIGNALS
* The clock waits far beyond the run until the bench starts it at SW_ON.
VREFS REFS 0 {vref}
RREF REFS VREF 10k
VCLK CLKS 0 pulse(0 {vref} 10 20n 20n 15u 30.5u)
RCLK CLKS CLK 1k
VRST RSTS 0 {rstn * vref}
RRST RSTS RST_N 10k
