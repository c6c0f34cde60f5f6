* indwidref analog top: core, start-up, cascode bias, output array, steering, level shifters, vccd detector, power-on latch

.subckt indwidref_analog vdd vccd vss iout pad
+ trim_code[4] trim_code[3] trim_code[2] trim_code[1] trim_code[0] test_mode enable

* reference core, its start-up and the cascode bias
xcore vdd vss pbias a b pcas pd_hv enable_hv core
xstartup vdd vss pbias a pcas pd_hv enable_hv startup
xbias vdd vss pbias pcas pd_hv cascode_bias

* output units and trim legs
xarray vdd vss pbias pcas
+ trim_hv[4] trim_hv[3] trim_hv[2] trim_hv[1] trim_hv[0]
+ trim_hv_b[4] trim_hv_b[3] trim_hv_b[2] trim_hv_b[1] trim_hv_b[0]
+ drain output_array

* load or tester pad
xsteering vdd vss drain iout pad test_hv test_hv_b steering

* Wire estimates between the blocks. Every drawn block brings its own wiring from extraction;
* these stand for the routing that will join the blocks once the macro is drawn as a whole.
cwire_pbias pbias vss 50f
cwire_pcas pcas vss 30f
cwire_a a vss 20f
cwire_drain drain vss 20f

* Until vccd is up the shifters are preset to normal mode at code 16, so bit 4 is preset high.
xdetect vdd vccd vss preset vccd_detect
cwire_preset preset vss 30f
xshift4 vdd vccd vss trim_code[4] vss preset trim_hv[4] trim_hv_b[4] level_shifter
xshift3 vdd vccd vss trim_code[3] preset vss trim_hv[3] trim_hv_b[3] level_shifter
xshift2 vdd vccd vss trim_code[2] preset vss trim_hv[2] trim_hv_b[2] level_shifter
xshift1 vdd vccd vss trim_code[1] preset vss trim_hv[1] trim_hv_b[1] level_shifter
xshift0 vdd vccd vss trim_code[0] preset vss trim_hv[0] trim_hv_b[0] level_shifter
xshift_test vdd vccd vss test_mode preset vss test_hv test_hv_b level_shifter

* Enable is preset on only by the vdd ramp, and keeps its state when vccd falls, so that a macro
* disabled before the logic supply goes off stays off.
xpower_on vdd vccd vss enable_preset power_on
xshift_enable vdd vccd vss enable vss enable_preset enable_hv pd_hv level_shifter
cwire_pd pd_hv vss 30f

.ends indwidref_analog
