buffer loop gain alone at 0.15, 0.6 and 1.2 V in (Tian probe between VOUT and INN)
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.param vdd=3.3 vref=1.2

vdd VDD 0 {vdd}

* input behind the string's highest tap resistance and the tree's path
* The string's Thevenin resistance peaks at taps 123 and 133, 15.07 kohm with typical units (model/allocation.py,
* CHOSEN.tap_resistance), 0.4 % above the mid-scale tap. The simulated string gives 16.65 kohm at mid-scale at
* ss_hot, its highest corner (make tree-ron, run record "Switch tree"), so the peak is 16.71 kohm there. The bench
* keeps it at every level and corner, because the phase margin falls as the source resistance rises.
vin in 0 0.6
rtap in T0 16.71k

* eight unit switches of circuits/tree.spice in series, gates at VDD, as on the path of any code
xs0 N0 VDD T0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs1 N1 VDD N0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs2 N2 VDD N1 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs3 N3 VDD N2 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs4 N4 VDD N3 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs5 N5 VDD N4 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs6 N6 VDD N5 0 sg13_hv_nmos w=1u l=0.45u ng=1
xs7 TREE_OUT VDD N6 0 sg13_hv_nmos w=1u l=0.45u ng=1

* enabled: EN tied to VDD
xbias VDD 0 VDD VBP VBPC ENB bias
xbuffer VDD 0 TREE_OUT INN VOUT VBP VBPC ENB buffer

* loop probe: series voltage and shunt current injection at INN
vinj VOUT INN dc 0 ac 1
iinj 0 INN dc 0 ac 0
cload VOUT 0 10p

* routes of the top level, as circuits/generate_top.py estimates them
cw_tree_out TREE_OUT 0 20f
cw_vout VOUT 0 20f

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0

* 0.15 V in
alter vin dc=0.15
op
let vout150_v = v(VOUT)
print vout150_v
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 0.1 1g
let tv150 = -v(VOUT)/v(INN)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 1g
let ti = -i(vinj)/(i(vinj) + 1)
let tv = {$voltage_plot}.tv150
let loop150 = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_150mv.txt loop150

* 0.6 V in
alter vin dc=0.6
op
let vout600_v = v(VOUT)
print vout600_v
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 0.1 1g
let tv600 = -v(VOUT)/v(INN)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 1g
let ti = -i(vinj)/(i(vinj) + 1)
let tv = {$voltage_plot}.tv600
let loop600 = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_600mv.txt loop600

* 1.2 V in
alter vin dc=1.2
op
let vout1200_v = v(VOUT)
print vout1200_v
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 0.1 1g
let tv1200 = -v(VOUT)/v(INN)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 1g
let ti = -i(vinj)/(i(vinj) + 1)
let tv = {$voltage_plot}.tv1200
let loop1200 = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_1200mv.txt loop1200
.endc
.end
