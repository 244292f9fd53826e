model blocks: the resistor string, the pair and the mirrors of the loop at three temperatures, one supply

.include header.spice
.include cells.spice

* SUPPLY AND RANGE
* The model bench writes one deck for each supply in place of $SUPPLY.
.param supply = $SUPPLY
vdd vdd 0 {supply}
vrsel rsel 0 0

* RESISTOR STRING
* MN2 driven hard on, so the forced current runs through the string and the tap. The PMOS side sits
* on a grounded supply pin, because at 125 C an off cascode alone leaks percents of 500 nA into VP.
iresistor 0 vr 500n
xr 0 0 rsel vr vdd vdd vdd bias_core

* PAIR HALF
* MN1 takes the forced current through MNC1, and MN2 draws its own current from the supply through
* vi2. The PMOS side is held off with its gates and cascodes at VDD.
iforce 0 n1 500n
vi1 n1 vn 0
vi2 vdd vpa 0
xa vdd 0 rsel vpa vdd vn vcn bias_core

* MIRROR HALF
* MP2 diode sunk with the same current and MP1's copy read at VN by vi1c. The NMOS side is held off
* with its cascodes at VSS, so that it does not leak from VP when hot.
fsink vp 0 vi1 1
vi1c vnb 0 0
xb vdd 0 0 vp vcp vnb 0 bias_core
xc vdd 0 vp vcp vn vcn casc_bias

* CASCODE BIAS START-UP
* VCP and VCN bias each other, so a sweep can find both cascodes off. These kicks push VCN up and
* VCP down only while each sits within 0.45 V of its own rail, well short of any working point.
bstart_vcn vdd vcn i=1u*max(0.45-v(vcn), 0)/0.45
bstart_vcp vcp 0 i=1u*max(v(vcp)-v(vdd)+0.45, 0)/0.45
.nodeset v(vcp)={supply-0.7} v(vcn)=0.9 v(vp)={supply-0.6}

* OUTPUTS
* every pin held 0.7 V from its own rail
xsrc vdd 0 vp vcp s0 s1 s2 s3 out_src
xsnk vdd 0 0 vp vcp vcn vno k0 k1 k2 k3 out_snk
vs0 vdd s0 0.7
vs1 vdd s1 0.7
vs2 vdd s2 0.7
vs3 vdd s3 0.7
vk0 k0 0 0.7
vk1 k1 0 0.7
vk2 k2 0 0.7
vk3 k3 0 0.7

.control
set wr_singlescale
set wr_vecnames
foreach celsius -40 27 125
  option temp=$celsius
  alter vrsel dc = 0
  alter iresistor dc = 500n
  dc iforce 200n 1.4u 200n
  wrdata lo_{$celsius}_$SUPPLY.txt i(vi1) i(vi2) v(xa.vs) i(vi1c) i(vs0) i(vs1) i(vs2) i(vs3) i(vk0) i(vk1) i(vk2) i(vk3) v(xr.vs)
  alter vrsel dc = $SUPPLY
  alter iresistor dc = 5u
  dc iforce 2u 14u 2u
  wrdata hi_{$celsius}_$SUPPLY.txt i(vi1) i(vi2) v(xa.vs) i(vi1c) i(vs0) i(vs1) i(vs2) i(vs3) i(vk0) i(vk1) i(vk2) i(vk3) v(xr.vs)
end
.endc
.end
