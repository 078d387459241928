* rows 1..7 idle: unselected, in reset
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vrst1 rst1 0 {vddd}
Vrst2 rst2 0 {vddd}
Vrst3 rst3 0 {vddd}
Vrst4 rst4 0 {vddd}
Vrst5 rst5 0 {vddd}
Vrst6 rst6 0 {vddd}
Vrst7 rst7 0 {vddd}
