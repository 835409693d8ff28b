* VREF side of a leg: the PMOS bulk sits on VREF to avoid body effect at 0.9 V source
.subckt sar_driver_leg g out en enb vref vss wp=0.3u wn=0.15u
xpe mid_p enb vref vref sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.2e-6} ps={2*wp+0.68e-6} pd={2*wp+0.4e-6}
xpd out g mid_p vref sg13_lv_pmos w={wp} l=0.13u as={wp*0.2e-6} ad={wp*0.34e-6} ps={2*wp+0.4e-6} pd={2*wp+0.68e-6}
xnd out g mid_n vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.2e-6} ad={wn*0.34e-6} ps={2*wn+0.4e-6} pd={2*wn+0.68e-6}
xne mid_n en vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.2e-6} ps={2*wn+0.68e-6} pd={2*wn+0.4e-6}
.ends sar_driver_leg

* gate stage on the switched logic rail
.subckt sar_driver_inv in out vddl vss
xp out in vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sar_driver_inv

.subckt sar_driver d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en enb
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ vref vddl vss

* GATE STAGES
* P side leg inverts once more than the N side, so bp follows d and bn its complement
xip9 d9 gp9 vddl vss sar_driver_inv
xip8 d8 gp8 vddl vss sar_driver_inv
xip7 d7 gp7 vddl vss sar_driver_inv
xip6 d6 gp6 vddl vss sar_driver_inv
xip5 d5 gp5 vddl vss sar_driver_inv
xip4 d4 gp4 vddl vss sar_driver_inv
xip3 d3 gp3 vddl vss sar_driver_inv
xip2 d2 gp2 vddl vss sar_driver_inv
xip1 d1 gp1 vddl vss sar_driver_inv
xip0 d0 gp0 vddl vss sar_driver_inv

xin9 gp9 gn9 vddl vss sar_driver_inv
xin8 gp8 gn8 vddl vss sar_driver_inv
xin7 gp7 gn7 vddl vss sar_driver_inv
xin6 gp6 gn6 vddl vss sar_driver_inv
xin5 gp5 gn5 vddl vss sar_driver_inv
xin4 gp4 gn4 vddl vss sar_driver_inv
xin3 gp3 gn3 vddl vss sar_driver_inv
xin2 gp2 gn2 vddl vss sar_driver_inv
xin1 gp1 gn1 vddl vss sar_driver_inv
xin0 gp0 gn0 vddl vss sar_driver_inv

* P SIDE LEGS
* Three times what settling needs (2 kOhm stacked at ss for the MSB), because the off input
* gates leak about 0.7 uA into bp9 at ff, 125 C, and the drop across the leg shrinks the DAC
* against the sampled input. Scaled by weight down to minimum devices.
xlp9 gp9 bp9 en enb vref vss sar_driver_leg wp=12u wn=4.5u
xlp8 gp8 bp8 en enb vref vss sar_driver_leg wp=6u wn=2.25u
xlp7 gp7 bp7 en enb vref vss sar_driver_leg wp=3u wn=1.2u
xlp6 gp6 bp6 en enb vref vss sar_driver_leg wp=1.5u wn=0.6u
xlp5 gp5 bp5 en enb vref vss sar_driver_leg
xlp4 gp4 bp4 en enb vref vss sar_driver_leg
xlp3 gp3 bp3 en enb vref vss sar_driver_leg
xlp2 gp2 bp2 en enb vref vss sar_driver_leg
xlp1 gp1 bp1 en enb vref vss sar_driver_leg
xlp0 gp0 bp0 en enb vref vss sar_driver_leg
* termination held at VSS
xlpt vddl bpt en enb vref vss sar_driver_leg

* N SIDE LEGS
xln9 gn9 bn9 en enb vref vss sar_driver_leg wp=12u wn=4.5u
xln8 gn8 bn8 en enb vref vss sar_driver_leg wp=6u wn=2.25u
xln7 gn7 bn7 en enb vref vss sar_driver_leg wp=3u wn=1.2u
xln6 gn6 bn6 en enb vref vss sar_driver_leg wp=1.5u wn=0.6u
xln5 gn5 bn5 en enb vref vss sar_driver_leg
xln4 gn4 bn4 en enb vref vss sar_driver_leg
xln3 gn3 bn3 en enb vref vss sar_driver_leg
xln2 gn2 bn2 en enb vref vss sar_driver_leg
xln1 gn1 bn1 en enb vref vss sar_driver_leg
xln0 gn0 bn0 en enb vref vss sar_driver_leg
* termination held at VREF
xlnt vss bnt en enb vref vss sar_driver_leg
.ends sar_driver
