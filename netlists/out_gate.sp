* RETIMING FLOP
* Eleven-device TSPC flop, rvt and minimum, since it carries only the enable.
.subckt out_gate_flop clk d q vdd vss
Nmp1 s1 d vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmp2 x clk s1 vdd pmos_rvt l=20n nfin=1 ; minimum, four clock fins a flop
Nmn3 x d vss vss nmos_rvt l=20n nfin=1 ; minimum

Nmp4 y clk vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn5 y x s2 vss nmos_rvt l=20n nfin=1 ; minimum
Nmn6 s2 clk vss vss nmos_rvt l=20n nfin=1 ; minimum

Nmp7 z y vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nmn8 z clk s3 vss nmos_rvt l=20n nfin=1 ; minimum
Nmn9 s3 y vss vss nmos_rvt l=20n nfin=1 ; minimum

* z floats while clk is low, so the next stage reads a static copy.
Nmn10 q z vss vss nmos_rvt l=20n nfin=1 ; minimum
Nmp10 q z vdd vdd pmos_rvt l=20n nfin=1 ; minimum

Cw_s1 s1 vss {0.15f*cap_scale}
Cw_x x vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_y y vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
Cw_z z vss {0.15f*cap_scale}
.ends out_gate_flop

* CLOCK GATE CELL
* A latch that is open while clk is low, then clk AND the latched enable. clkb is the complementary
* ring phase, so every phase input carries the same devices and no local inverter adds skew.
.subckt out_gate_cell clk clkb d e q vdd vss

* LATCH
Nmn1 d clkb n vss nmos_lvt l=20n nfin=2 ; two fins pass the enable within a tenth of a period at 5.5 GHz
Nmp1 d clk n vdd pmos_lvt l=20n nfin=2 ; same
Nmn2 nb n vss vss nmos_lvt l=20n nfin=2 ; same
Nmp2 nb n vdd vdd pmos_lvt l=20n nfin=2 ; same
Nmn3 fb nb vss vss nmos_lvt l=20n nfin=1 ; minimum feedback inverter
Nmp3 fb nb vdd vdd pmos_lvt l=20n nfin=1 ; same
Nmn4 fb clk n vss nmos_lvt l=20n nfin=1 ; clocked feedback, so no write has to overpower a keeper
Nmp4 fb clkb n vdd pmos_lvt l=20n nfin=1 ; same
Nmn5 e nb vss vss nmos_lvt l=20n nfin=3 ; drives the next latch and the NAND enable input
Nmp5 e nb vdd vdd pmos_lvt l=20n nfin=3 ; same

* AND
* clk sits next to the output in the NAND stack, so its edge never waits on the internal node.
* The enable only moves while clk is low, so its devices stay at minimum length.
Nmn6 g clk s vss nmos_lvt l=40n nfin=4 ; in the edge path, 3.5 mV offset at four fins
Nmn7 s e vss vss nmos_lvt l=20n nfin=4 ; as strong as the clock device above it
Nmp6 g clk vdd vdd pmos_lvt l=40n nfin=4 ; in the edge path
Nmp7 g e vdd vdd pmos_lvt l=20n nfin=1 ; only holds g high while disabled

* DRIVER
* Three inverters at l = 40n and a fanout near 2.5 into the distribution load.
Nmn8 g1 g vss vss nmos_lvt l=40n nfin=5 ; fanout near 1.5 from the NAND
Nmp8 g1 g vdd vdd pmos_lvt l=40n nfin=6 ; second largest skew term of the path, so six fins
Nmn9 g2 g1 vss vss nmos_lvt l=40n nfin=10 ; fanout 2
Nmp9 g2 g1 vdd vdd pmos_lvt l=40n nfin=13 ; same
Nmn10 q g2 vss vss nmos_lvt l=40n nfin=24 ; 20 fF of distribution in about 25 ps at the slow corner
Nmp10 q g2 vdd vdd pmos_lvt l=40n nfin=32 ; same

Cw_n n vss {0.15f*cap_scale}
Cw_nb nb vss {0.15f*cap_scale}
Cw_fb fb vss {0.15f*cap_scale}
Cw_s s vss {0.15f*cap_scale}
Cw_g g vss {0.15f*cap_scale}
Cw_g1 g1 vss {0.15f*cap_scale}
Cw_g2 g2 vss {0.15f*cap_scale}
.ends out_gate_cell

* OUTPUT GATE
.subckt out_gate ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss

* RETIMING
* Clocked on ph3, so the retimed enable moves 120 to 175 deg after ph0 rises (4.5 GHz), at least
* a third of a period away from either closing edge of the first gate. The two flops load ph3 about as much as the prescaler
* loads ph4, so ph3 needs no tap dummy.
Xsync1 ph3 en a1 vdd vss out_gate_flop
Xsync2 ph3 a1 e_in vdd vss out_gate_flop

* GATES
* The enable ripples in phase order. Each latch opens half a period before its own phase rises,
* so every output starts and stops on a whole pulse. A latch slower than a tenth of a period would
* push the enable later at every gate until the last one met its closing edge.
Xg0 ph0 ph5 e_in e0 q0 vdd vss out_gate_cell
Xg1 ph1 ph6 e0 e1 q1 vdd vss out_gate_cell
Xg2 ph2 ph7 e1 e2 q2 vdd vss out_gate_cell
Xg3 ph3 ph8 e2 e3 q3 vdd vss out_gate_cell
Xg4 ph4 ph9 e3 e4 q4 vdd vss out_gate_cell
Xg5 ph5 ph0 e4 e5 q5 vdd vss out_gate_cell
Xg6 ph6 ph1 e5 e6 q6 vdd vss out_gate_cell
Xg7 ph7 ph2 e6 e7 q7 vdd vss out_gate_cell
Xg8 ph8 ph3 e7 e8 q8 vdd vss out_gate_cell
Xg9 ph9 ph4 e8 e9 q9 vdd vss out_gate_cell

Cw_a1 a1 vss {0.15f*cap_scale}
Cw_e_in e_in vss {0.15f*cap_scale}
Cw_e0 e0 vss {0.15f*cap_scale}
Cw_e1 e1 vss {0.15f*cap_scale}
Cw_e2 e2 vss {0.15f*cap_scale}
Cw_e3 e3 vss {0.15f*cap_scale}
Cw_e4 e4 vss {0.15f*cap_scale}
Cw_e5 e5 vss {0.15f*cap_scale}
Cw_e6 e6 vss {0.15f*cap_scale}
Cw_e7 e7 vss {0.15f*cap_scale}
Cw_e8 e8 vss {0.15f*cap_scale}
Cw_e9 e9 vss {0.15f*cap_scale}
.ends out_gate

* GATE INPUT DUMMY
* One phase of the closed gate: the clk devices of its own cell and the clkb devices of the
* complementary cell, with e, d, n and fb low and g high.
.subckt out_gate_input in vdd vss
Nmp1 vss in vss vdd pmos_lvt l=20n nfin=2 ; latch pass device, d and n low
Nmn4 vss in vss vss nmos_lvt l=20n nfin=1 ; clocked feedback, fb and n low
Nmn6 vdd in vdd vss nmos_lvt l=40n nfin=4 ; NAND clock device, g high and s floating near it
Nmp6 vdd in vdd vdd pmos_lvt l=40n nfin=4 ; NAND clock device, g high
Nmn1 vss in vss vss nmos_lvt l=20n nfin=2 ; complementary cell's latch pass device
Nmp4 vss in vss vdd pmos_lvt l=20n nfin=1 ; complementary cell's clocked feedback
.ends out_gate_input
