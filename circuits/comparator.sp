.subckt comparator INP INN STROBE DECISION NB VDD_PA_REF VDD VSS

* STROBE BUFFER
XMB1 strobe_n STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u           $ light load on the logic output
XMB2 strobe_n STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u
XMB3 clk strobe_n VSS VSS sg13_lv_nmos w=4u l=0.13u              $ fanout 4, drives the tail and precharge gates
XMB4 clk strobe_n VDD VDD sg13_lv_pmos w=8u l=0.13u

* PREAMPLIFIER
* Two resistively loaded pairs ahead of the latch, gain 18 to 50 together, divide the latch's
* own offset (about 3.6 mV sigma) and keep its kickback off the sense networks. The inputs sit
* 0.4 V under VDD_PA_REF, so the loads go to that rail and the first pair stays saturated from
* 0.95 to 1.25 V of common mode. The tails are copies of the IREF units, so no current follows
* the input common mode.
XMP1 pre_n INP pre_tail VSS sg13_lv_nmos w=80u l=0.5u ng=8       $ 80/0.5, about 0.8 mV sigma
XMP2 pre_p INN pre_tail VSS sg13_lv_nmos w=80u l=0.5u ng=8
XRP1 VDD_PA_REF pre_n VSS rppd w=1u l=26u                        $ about 7 kohm, 0.35 V drop
XRP2 VDD_PA_REF pre_p VSS rppd w=1u l=26u
XMPT pre_tail NB VSS VSS sg13_lv_nmos w=2u l=4u m=26             $ 100 uA tail
XMQ1 amp_n pre_p amp_tail VSS sg13_lv_nmos w=40u l=0.5u ng=4
XMQ2 amp_p pre_n amp_tail VSS sg13_lv_nmos w=40u l=0.5u ng=4
XRQ1 VDD_PA_REF amp_n VSS rppd w=1u l=26u
XRQ2 VDD_PA_REF amp_p VSS rppd w=1u l=26u
XMQT amp_tail NB VSS VSS sg13_lv_nmos w=2u l=4u m=26

* STRONGARM
XMT tail clk VSS VSS sg13_lv_nmos w=16u l=0.13u                  $ as wide as one input device, fast regeneration
XM1 sense_p amp_p tail VSS sg13_lv_nmos w=16u l=0.26u ng=2       $ 16/0.26, wide for gm at the preamp's common mode
XM2 sense_n amp_n tail VSS sg13_lv_nmos w=16u l=0.26u ng=2
XM3 out_n out_p sense_p VSS sg13_lv_nmos w=4u l=0.13u            $ small cross pair, little load on the sense nodes
XM4 out_p out_n sense_n VSS sg13_lv_nmos w=4u l=0.13u
XM5 out_n out_p VDD VDD sg13_lv_pmos w=4u l=0.13u
XM6 out_p out_n VDD VDD sg13_lv_pmos w=4u l=0.13u

* PRECHARGE
XM7 out_n clk VDD VDD sg13_lv_pmos w=2u l=0.13u                  $ precharge within the 50 ns low phase
XM8 out_p clk VDD VDD sg13_lv_pmos w=2u l=0.13u
XM9 sense_p clk VDD VDD sg13_lv_pmos w=2u l=0.13u
XM10 sense_n clk VDD VDD sg13_lv_pmos w=2u l=0.13u

* ISOLATION
* Two inverters on each side keep the latch's state-dependent load off the StrongARM
* outputs. Loaded directly, the NAND inputs gave a systematic offset near 1.5 mV.
XMI1 out_p_n out_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ smallest load on the latch node
XMI2 out_p_n out_p VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI3 set_n out_p_n VSS VSS sg13_lv_nmos w=1u l=0.13u             $ fanout 2 into the NAND
XMI4 set_n out_p_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XMI5 out_n_n out_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI6 out_n_n out_n VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI7 reset_n out_n_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI8 reset_n out_n_n VDD VDD sg13_lv_pmos w=2u l=0.13u

* SR LATCH
* set_n falls when INP is below INN and sets the latch.
XML1 set_mid set_n VSS VSS sg13_lv_nmos w=2u l=0.13u             $ stacked pair twice the pmos, equal edges
XML2 latch_p latch_n set_mid VSS sg13_lv_nmos w=2u l=0.13u
XML3 latch_p set_n VDD VDD sg13_lv_pmos w=1u l=0.13u
XML4 latch_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.13u
XML5 reset_mid reset_n VSS VSS sg13_lv_nmos w=2u l=0.13u
XML6 latch_n latch_p reset_mid VSS sg13_lv_nmos w=2u l=0.13u
XML7 latch_n reset_n VDD VDD sg13_lv_pmos w=1u l=0.13u
XML8 latch_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFER
XMO1 decision_n latch_p VSS VSS sg13_lv_nmos w=1u l=0.13u        $ minimum load on the latch
XMO2 decision_n latch_p VDD VDD sg13_lv_pmos w=2u l=0.13u
XMO3 DECISION decision_n VSS VSS sg13_lv_nmos w=2u l=0.13u       $ drives the route to the logic bridge
XMO4 DECISION decision_n VDD VDD sg13_lv_pmos w=4u l=0.13u
XMO5 dummy_n latch_n VSS VSS sg13_lv_nmos w=1u l=0.13u           $ balances the latch load
XMO6 dummy_n latch_n VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
