* Estimated wire loads of the column lines

* Each line runs the length of the column, about 250 um from its source block
* to the last element, and is modelled as one pi section. The control lines and
* safe_h are 0.3 um on metal 2 (0.125 ohm/sq, about 0.22 fF/um with neighbours).
* vrail is 5 um on metal 3 (0.047 ohm/sq) and carries the whole stress current,
* so its full resistance is placed in series as if every element sat at the far end.
.subckt hcipuf_column_wires saen_drive saen capture_drive capture isolate_drive isolate
+ stress_drive stress safe_h_drive safe_h vrail_drive vrail vss

* Control lines
csaen_near saen_drive vss 27f
rsaen saen_drive saen 100
csaen_far saen vss 27f
ccapture_near capture_drive vss 27f
rcapture capture_drive capture 100
ccapture_far capture vss 27f
cisolate_near isolate_drive vss 27f
risolate isolate_drive isolate 100
cisolate_far isolate vss 27f
cstress_near stress_drive vss 27f
rstress stress_drive stress 100
cstress_far stress vss 27f

* Clamp line
csafe_near safe_h_drive vss 27f
rsafe safe_h_drive safe_h 100
csafe_far safe_h vss 27f

* Stress rail
crail_near vrail_drive vss 30f
rrail vrail_drive vrail 2.4
crail_far vrail vss 30f

.ends hcipuf_column_wires
