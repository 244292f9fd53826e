* Bench fixtures: the next stage on every output, and one IP instance with its loads

* SOURCE LOAD
* input of a cascoded sg13_hv NMOS mirror; an integrating servo (1 us) moves its
* far rail so that the pin sits 0.7 V below the IP supply. The bulks follow the
* sources, as if the mirror sat on its own rail at VSS. The servo is clamped to
* 0.8 to 2.5 V of stack voltage, because with no output current it would wind
* up and then hold the pin at the supply for microseconds after start-up.
.subckt source_load PIN SUPPLY
vmeter PIN top 0
xcascode top top mid mid sg13_hv_nmos w=10u l=1u ng=1 m=1
xdiode mid mid rail rail sg13_hv_nmos w=10u l=1u ng=1 m=1
btarget target 0 v=v(SUPPLY)-0.7
gservo 0 control target PIN 1u
cservo control 0 1p
rservo control 0 1g
bclamp 0 control i=1e-4*(min(max(v(control), v(target)-2.5), v(target)-0.8)-v(control))
eservo rail 0 control 0 1
.ends source_load

* SINK LOAD
* input of a cascoded sg13_hv PMOS mirror, pin held at 0.7 V, servo clamped as above
.subckt sink_load PIN
vmeter top PIN 0
xcascode top top mid mid sg13_hv_pmos w=20u l=1u ng=1 m=1
xdiode mid mid rail rail sg13_hv_pmos w=20u l=1u ng=1 m=1
vtarget target 0 0.7
gservo 0 control target PIN 1u
cservo control 0 1p
rservo control 0 1g
bclamp 0 control i=1e-4*(min(max(v(control), v(target)+0.8), v(target)+2.5)-v(control))
eservo rail 0 control 0 1
.ends sink_load

* IP WITH LOADS
* SUPPLY, EN and RANGE come from the bench through their source impedances
.subckt ip_loaded SUPPLY EN RANGE
xip SUPPLY 0 EN RANGE src0 src1 src2 src3 snk0 snk1 snk2 snk3 giebel_bias
xsrc0 src0 SUPPLY source_load
xsrc1 src1 SUPPLY source_load
xsrc2 src2 SUPPLY source_load
xsrc3 src3 SUPPLY source_load
xsnk0 snk0 sink_load
xsnk1 snk1 sink_load
xsnk2 snk2 sink_load
xsnk3 snk3 sink_load
.ends ip_loaded
