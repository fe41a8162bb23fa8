* supplies
vdda vdda 0 {vdd}
vddc vddc 0 {vddc}
