* preset_select: preset selection of a written bench parameter file
* ============================================================================
* preset_select.sp   values a bench selects for its corner and point
* ============================================================================
* The test writes point.sp (.temp, vdd and k) and params.sp beside this deck.

.include point.sp
.include params.sp
.csparam preset_ok = {preset_ok}
.csparam il1_0     = {il1_0}
.csparam vca_0     = {vca_0}
.csparam tdead_pt  = {tdead_pt}
V1 A 0 1
R1 A 0 1

.control
alterparam ptemp = $temp
reset
op
echo "preset_ok = $&preset_ok"
echo "il1_0 = $&il1_0"
echo "vca_0 = $&vca_0"
echo "tdead_pt = $&tdead_pt"
.endc
.end
