* ============================================================================
* ota_gain.sp    OTA differential DC gain on ideal bias, code 16
* ============================================================================

* supply
vsupply  vdd     0       {vdd}
vground  vss     0       0

* reference
vref     vref    0       0.3

* The trim block's code-16 tail and OTA bias currents at each corner's temperature
* (trim_dac itail_c16_ua and iota_ua, schematic): 4.06/0.463 uA at -20 C, 7.81/0.876 uA
* at 27 C, 16.58/1.87 uA at 85 C. A fixed current per corner stands in for the trim DAC.
btail    vdd     itail   i = temper < 0 ? 4.0604u : (temper < 50 ? 7.8144u : 16.582u)
biota    vdd     iota    i = temper < 0 ? 0.46263u : (temper < 50 ? 0.87599u : 1.8673u)

* choppers held straight
vck1     ck1     0       {vdd}
vck2     ck2     0       0

* inputs at VREF with a differential step
vinp     gp      vref    0
vinn     gn      vref    0

xota     vdd vss gp gn outp outn vref itail iota ck1 ck2  rudek_ota

.control
op
let cm_out   = 1000 * ((v(outp) + v(outn)) / 2 - v(vref))
set cm_out   = "$&cm_out"

* differential DC gain from a 1 mV step both ways
alter vinp dc = 0.25m
alter vinn dc = -0.25m
op
let vout_up  = v(outp) - v(outn)
let vin_up   = v(gp) - v(gn)
set vout_up  = "$&vout_up"
set vin_up   = "$&vin_up"
alter vinp dc = -0.25m
alter vinn dc = 0.25m
op
let gain     = ($vout_up - (v(outp) - v(outn))) / ($vin_up - (v(gp) - v(gn)))

* figures
echo "gain = $&gain"
echo "cm_out = $cm_out"
.endc
.end
