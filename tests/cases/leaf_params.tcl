cells/nfet_finger {}                      ok
cells/nfet_finger {-w 0.42 -l 0.15}       ok
cells/nfet_finger {-w 10.0 -l 4.0}        ok
cells/nfet_finger {-w 0.415}              "-w 0.415 um lies outside 0.42 to 10.0 um"
cells/nfet_finger {-w 10.005}             "-w 10.005 um lies outside 0.42 to 10.0 um"
cells/nfet_finger {-l 0.145}              "-l 0.145 um lies outside 0.15 to 4.0 um"
cells/nfet_finger {-l 4.005}              "-l 4.005 um lies outside 0.15 to 4.0 um"
cells/nfet_finger {-w 1.0025}             "off the 5 nm grid"
cells/nfet_finger {-w 2x}                 "-w '2x' is not a length"
cells/nfet_finger {-w {}}                 "-w '' is not a length"
cells/nfet_finger {-l 0.15um}             "-l '0.15um' is not a length"
cells/nfet_finger {-w}                    "-name value pairs"
cells/nfet_finger {-width 2}              "unknown parameter '-width'"
cells/nfet_finger {-kit nokit}            "kit 'nokit' is not drawn"
cells/nfet_finger {-name 9lives}          "-name '9lives' is not a cell name"
cells/pfet_finger {}                      ok
cells/pfet_finger {-w 0.42}               ok
cells/pfet_finger {-w 0.415}              "-w 0.415 um lies outside 0.42 to 10.0 um"
cells/pfet_finger {-w 10.005}             "-w 10.005 um lies outside 0.42 to 10.0 um"
cells/pfet_finger {-l 0.345}              "-l 0.345 um is not allowed, it must be exactly 0.35 um"
cells/pfet_finger {-l 0.355}              "-l 0.355 um is not allowed, it must be exactly 0.35 um"
cells/pfet_finger {-l 0.5}                "-l 0.5 um is not allowed, it must be exactly 0.35 um"
cells/pfet_finger {-w abc}                "-w 'abc' is not a length"
cells/pfet_finger {-l}                    "-name value pairs"
cells/pfet_finger {-kit nokit}            "kit 'nokit' is not drawn"
cells/mirror_unit {}                      ok
cells/mirror_unit {-w 0.42 -l 0.15 -lswitch 0.15} ok
cells/mirror_unit {-w 10.0 -l 4.0 -lswitch 4.0}   ok
cells/mirror_unit {-w 0.415}              "-w 0.415 um lies outside 0.42 to 10.0 um"
cells/mirror_unit {-w 10.005}             "-w 10.005 um lies outside 0.42 to 10.0 um"
cells/mirror_unit {-l 0.145}              "-l 0.145 um lies outside 0.15 to 4.0 um"
cells/mirror_unit {-l 4.005}              "-l 4.005 um lies outside 0.15 to 4.0 um"
cells/mirror_unit {-lswitch 0.145}        "-lswitch 0.145 um lies outside 0.15 to 4.0 um"
cells/mirror_unit {-lswitch 4.005}        "-lswitch 4.005 um lies outside 0.15 to 4.0 um"
cells/mirror_unit {-lswitch -0.15}        "-lswitch '-0.15' is not a length"
cells/mirror_unit {-w 1.0 -l}             "-name value pairs"
cells/mirror_unit {-kit nokit}            "kit 'nokit' is not drawn"
cells/guard_segment {}                       ok
cells/guard_segment {-length 0.41 -width 0.29}  ok
cells/guard_segment {-length 200.0 -width 5.0}  ok
cells/guard_segment {-length 0.405}             "-length 0.405 um lies outside 0.41 to 200.0 um"
cells/guard_segment {-length 200.005}           "-length 200.005 um lies outside 0.41 to 200.0 um"
cells/guard_segment {-width 0.285}              "-width 0.285 um lies outside 0.29 to 5.0 um"
cells/guard_segment {-width 5.005}              "-width 5.005 um lies outside 0.29 to 5.0 um"
cells/guard_segment {-length 5x}                "-length '5x' is not a length"
cells/guard_segment {-length}                   "-name value pairs"
cells/guard_segment {-kit nokit}                "kit 'nokit' is not drawn"
cells/guard_corner  {}                          ok
cells/guard_corner  {-width 0.29}               ok
cells/guard_corner  {-width 5.0}                ok
cells/guard_corner  {-width 0.285}              "-width 0.285 um lies outside 0.29 to 5.0 um"
cells/guard_corner  {-width 5.005}              "-width 5.005 um lies outside 0.29 to 5.0 um"
cells/guard_corner  {-width 0.6x}               "-width '0.6x' is not a length"
cells/guard_corner  {-width}                    "-name value pairs"
cells/guard_corner  {-kit nokit}                "kit 'nokit' is not drawn"
guard_ring          {}                          ok
guard_ring          {-width 0.29 -inner_x 0.41 -inner_y 0.41}     ok
guard_ring          {-width 0.41 -inner_x 20.0 -inner_y 5.5}      ok
guard_ring          {-inner_x 0.405}            "-inner_x 0.405 um lies outside 0.41 to 200.0 um"
guard_ring          {-inner_y 200.005}          "-inner_y 200.005 um lies outside 0.41 to 200.0 um"
guard_ring          {-width 0.285}              "-width 0.285 um lies outside 0.29 to 5.0 um"
guard_ring          {-width 5.005}              "-width 5.005 um lies outside 0.29 to 5.0 um"
guard_ring          {-inner_x 5x}               "-inner_x '5x' is not a length"
guard_ring          {-inner_y}                  "-name value pairs"
guard_ring          {-kit nokit}                "kit 'nokit' is not drawn"
cells/mim_unit      {}                          ok
cells/mim_unit      {-wcap 2.0 -lcap 2.0 -wswitch 0.42 -lswitch 0.15 -whold 0.42 -lhold 0.15 -wpull 0.42 -npull 1}   ok
cells/mim_unit      {-wcap 30.0 -lcap 30.0 -wswitch 10.0 -lswitch 4.0 -whold 10.0 -lhold 8.0 -wpull 10.0 -npull 8}  ok
cells/mim_unit      {-wcap 1.995}               "-wcap 1.995 um lies outside 2.0 to 30.0 um"
cells/mim_unit      {-wcap 30.005}              "-wcap 30.005 um lies outside 2.0 to 30.0 um"
cells/mim_unit      {-lcap 1.995}               "-lcap 1.995 um lies outside 2.0 to 30.0 um"
cells/mim_unit      {-lcap 30.005}              "-lcap 30.005 um lies outside 2.0 to 30.0 um"
cells/mim_unit      {-wswitch 0.415}            "-wswitch 0.415 um lies outside 0.42 to 10.0 um"
cells/mim_unit      {-wswitch 10.005}           "-wswitch 10.005 um lies outside 0.42 to 10.0 um"
cells/mim_unit      {-lswitch 0.145}            "-lswitch 0.145 um lies outside 0.15 to 4.0 um"
cells/mim_unit      {-lswitch 4.005}            "-lswitch 4.005 um lies outside 0.15 to 4.0 um"
cells/mim_unit      {-whold 0.415}              "-whold 0.415 um lies outside 0.42 to 10.0 um"
cells/mim_unit      {-whold 10.005}             "-whold 10.005 um lies outside 0.42 to 10.0 um"
cells/mim_unit      {-lhold 0.145}              "-lhold 0.145 um lies outside 0.15 to 8.0 um"
cells/mim_unit      {-lhold 8.005}              "-lhold 8.005 um lies outside 0.15 to 8.0 um"
cells/mim_unit      {-wpull 0.415}              "-wpull 0.415 um lies outside 0.42 to 10.0 um"
cells/mim_unit      {-wpull 10.005}             "-wpull 10.005 um lies outside 0.42 to 10.0 um"
cells/mim_unit      {-npull 0}                  "-npull 0 lies outside 1 to 8"
cells/mim_unit      {-npull 9}                  "-npull 9 lies outside 1 to 8"
cells/mim_unit      {-npull 2.5}                "-npull '2.5' is not a whole number"
cells/mim_unit      {-l 0.345}                  "-l 0.345 um is not allowed, it must be exactly 0.35 um"
cells/mim_unit      {-l 0.355}                  "-l 0.355 um is not allowed, it must be exactly 0.35 um"
cells/mim_unit      {-wcap 2x}                  "-wcap '2x' is not a length"
cells/mim_unit      {-wcap}                     "-name value pairs"
cells/mim_unit      {-kit nokit}                "kit 'nokit' is not drawn"
