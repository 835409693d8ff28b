sar_cdac bit weights: each bit line driven alone in AC, top plates loaded as in the converter

* Each top plate carries what the converter hangs on it: one input device of the preamp, biased
* as in sar_preamp from a 4 uA tail on VDD, and the off top-plate switch stack of sar_sample.
* The 1 GOhm holds the plates at VCM, where sampling leaves them.
.param vcm = {vref/2}
.param hold = 1g

* BIT LINES, EACH A DRIVER AT AC GROUND UNTIL IT IS THE ONE DRIVEN
vbp9 bp9 0 dc 0 ac 0
vbp8 bp8 0 dc 0 ac 0
vbp7 bp7 0 dc 0 ac 0
vbp6 bp6 0 dc 0 ac 0
vbp5 bp5 0 dc 0 ac 0
vbp4 bp4 0 dc 0 ac 0
vbp3 bp3 0 dc 0 ac 0
vbp2 bp2 0 dc 0 ac 0
vbp1 bp1 0 dc 0 ac 0
vbp0 bp0 0 dc 0 ac 0
vbpt bpt 0 dc 0 ac 0
vbn9 bn9 0 dc 0 ac 0
vbn8 bn8 0 dc 0 ac 0
vbn7 bn7 0 dc 0 ac 0
vbn6 bn6 0 dc 0 ac 0
vbn5 bn5 0 dc 0 ac 0
vbn4 bn4 0 dc 0 ac 0
vbn3 bn3 0 dc 0 ac 0
vbn2 bn2 0 dc 0 ac 0
vbn1 bn1 0 dc 0 ac 0
vbn0 bn0 0 dc 0 ac 0
vbnt bnt 0 dc 0 ac 0

* ARRAY
xdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 sar_cdac

* PREAMP INPUT PAIR ON ITS TAIL
vvdd vdd 0 {vdd}
ibias vbp 0 1u
xbias vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtail1 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtail2 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtail3 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtail4 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xinputp outn topp tail tail sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xinputn outp topn tail tail sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xdiodep1 outp outp 0 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdiodep2 outp outp 0 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdioden1 outn outn 0 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdioden2 outn outn 0 0 sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TOP-PLATE SWITCHES, OFF
vvcm vcm 0 {vcm}
xtp1 vcm 0 topp_stack 0 sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xtp2 topp_stack 0 topp 0 sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xtn1 vcm 0 topn_stack 0 sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xtn2 topn_stack 0 topn 0 sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
rholdp topp vcm {hold}
rholdn topn vcm {hold}

.ac lin 1 1meg 1meg

.control
* one AC run for each bit line; its share of each top plate goes to dac_vLINE.txt
foreach line vbp9 vbp8 vbp7 vbp6 vbp5 vbp4 vbp3 vbp2 vbp1 vbp0 vbpt vbn9 vbn8 vbn7 vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vbnt
  alter $line acmag = 1
  run
  let share_p = real(v(topp))
  let share_n = real(v(topn))
  wrdata dac_{$line}.txt share_p share_n
  alter $line acmag = 0
end
.endc

.end
