nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       ok
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.2 -vsb 0 -vgs 0.6}       ok
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 1.0 -vsb 0 -vgs 0.6}       ok
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0.3 -vgs 0.6}     ok
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0}         ok
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 1.2}       ok
nfet_01v8_lvt vth {-corner tt -temp -40 -l 1 -vds 0.6 -vsb 0 -vgs 0.6}         ok
nfet_01v8_lvt vth {-corner fs -temp 125 -l 0.50 -vds 0.6 -vsb 0 -vgs 0.6}      ok
pfet_01v8_lvt vgs {-corner sf -temp 125 -l 0.35 -vds 0.6 -vsb 0 -gmid 10}      ok
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.199 -vsb 0 -vgs 0.6}     "VDS 0.199 V lies outside the table's 0.2 to 1.0 V"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 1.001 -vsb 0 -vgs 0.6}     "VDS 1.001 V lies outside the table's 0.2 to 1.0 V"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb -0.001 -vgs 0.6}  "VSB -0.001 V lies outside the table's 0 to 0.3 V"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0.301 -vgs 0.6}   "VSB 0.301 V lies outside the table's 0 to 0.3 V"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs -0.001}    "VGS -0.001 V lies outside the table's 0 to 1.2 V"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 1.201}     "VGS 1.201 V lies outside the table's 0 to 1.2 V"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.149 -vds 0.6 -vsb 0 -vgs 0.6}      "-l 0.149 um is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 1.001 -vds 0.6 -vsb 0 -vgs 0.6}      "-l 1.001 um is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.35 -vds 0.6 -vsb 0 -vgs 0.6}       "-l 0.35 um is not in the nfet_01v8_lvt table"
pfet_01v8_lvt vth {-corner tt -temp 27 -l 0.349 -vds 0.6 -vsb 0 -vgs 0.6}      "-l 0.349 um is not in the pfet_01v8_lvt table"
pfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "-l 0.15 um is not in the pfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp -41 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}      "-temp -41 C is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp 26 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "-temp 26 C is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp 28 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "-temp 28 C is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp 126 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}      "-temp 126 C is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner xx -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "corner 'xx' is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner TT -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "corner 'TT' is not in the nfet_01v8_lvt table"
nfet_01v8_lvt vth {-corner tt -temp warm -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}     "-temp 'warm' is not a number"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15um -vds 0.6 -vsb 0 -vgs 0.6}     "-l '0.15um' is not a number"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds abc -vsb 0 -vgs 0.6}       "VDS 'abc' is not a number"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb {} -vgs 0.6}      "VSB '' is not a number"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6V}      "VGS '0.6V' is not a number"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -gmid high}     "-gmid 'high' is not a number"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -gmid 40}       "gm/ID 40 1/V lies outside the table's"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -gmid 1}        "gm/ID 1 1/V lies outside the table's"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0}                "give exactly one of -gmid and -vgs"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6 -gmid 10} "give exactly one of -gmid and -vgs"
nfet_01v8_lvt vth {-temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}                  "-corner is missing"
nfet_01v8_lvt vth {-corner tt -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}                "-temp is missing"
nfet_01v8_lvt vth {-corner tt -temp 27 -vds 0.6 -vsb 0 -vgs 0.6}               "-l is missing"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vsb 0 -vgs 0.6}                "-vds is missing"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vgs 0.6}              "-vsb is missing"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6 -w 10} "unknown option '-w'"
nfet_01v8_lvt vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs}           "-name value pairs"
nfet_01v8_lvt gm  {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "unknown quantity 'gm'"
nfet_01v8     vth {-corner tt -temp 27 -l 0.15 -vds 0.6 -vsb 0 -vgs 0.6}       "no gm/ID table for device 'nfet_01v8'"
