* Column driver and wire stubs

.subckt hcipuf_drivers saen_in capture_in isolate_in stress_in rail_up power_good
+ saen capture isolate stress vdd vss
bsaen saen vss v=v(saen_in, vss)
bcapture capture vss v=v(capture_in, vss)
bisolate isolate vss v=v(isolate_in, vss)
bstress stress vss v=v(stress_in, vss)
.ends

.subckt hcipuf_column_wires saen_drive saen capture_drive capture isolate_drive isolate
+ stress_drive stress safe_h_drive safe_h vrail_drive vrail vss
rsaen saen_drive saen 1
rcapture capture_drive capture 1
risolate isolate_drive isolate 1
rstress stress_drive stress 1
rsafe_h safe_h_drive safe_h 1
rvrail vrail_drive vrail 1
.ends
