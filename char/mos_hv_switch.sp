* -----------------------------------------------------------------------------
* mos_hv_switch.sp   sg13_hv switch geometry for the characterisation
* -----------------------------------------------------------------------------

* device geometry
* Two 10 um fingers around one shared drain (S G D G S). Every diffusion strip
* is taken as 0.6 um long. The perimeters include the gate edges, because the
* kit's junction model (swjuncap = 3) subtracts them itself.
.param width        = 20u
.param fingers      = 2
.param nlength      = 0.45u
.param plength      = 0.40u
.param strip        = 0.6u
.param finger       = 'width/fingers'
.param drain_area   = 'fingers/2*finger*strip'
.param source_area  = '(fingers/2+1)*finger*strip'
.param drain_perim  = 'fingers/2*(2*finger+2*strip)'
.param source_perim = '(fingers/2+1)*(2*finger+2*strip)'

* switches, bulk tied to source
.subckt nswitch drain gate source
xdevice drain gate source source sg13_hv_nmos w={width} l={nlength} ng={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
.ends nswitch

.subckt pswitch drain gate source
xdevice drain gate source source sg13_hv_pmos w={width} l={plength} ng={fingers}
+ ad={drain_area} as={source_area} pd={drain_perim} ps={source_perim}
.ends pswitch
