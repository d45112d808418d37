seccds capacitor array for the model

* every port held by a source, driven in turn
vpin_a pin_a 0 dc {vref} ac 0
vref_a ref_a 0 dc {vref} ac 0
vpin_b pin_b 0 dc {vref} ac 0
vref_b ref_b 0 dc {vref} ac 0
vc2_a c2_a 0 dc {vref} ac 0
vc2_b c2_b 0 dc {vref} ac 0
vs s 0 dc {vref} ac 0
vn3 n3 0 dc {vref} ac 0
vc3z_s c3z_s 0 dc {vref} ac 0
vc3z_n c3z_n 0 dc {vref} ac 0
xcaps pin_a ref_a pin_b ref_b c2_a c2_b s n3 c3z_s c3z_n 0 seccds_caps

.control
set num_threads=1
set ports = ( pin_a ref_a pin_b ref_b c2_a c2_b s n3 c3z_s c3z_n )

* Read one column of the capacitance matrix a run from the port currents.
* A held port's current is its coupling to the driven port, and the driven port's
* own entry is minus its total, so the column sums to minus the load to ground.
foreach driven $ports
  alter v$driven acmag = 1
  ac lin 1 10k 10k
  let column = 0
  foreach held $ports
    let c = imag(i(v$held)) / (2 * pi * 10e3)
    let column = column + c
    echo "cap_{$driven}_$held = $&c"
  end
  let ground = -column
  echo "cap_{$driven}_ground = $&ground"
  alter v$driven acmag = 0
  destroy all
end
.endc
.end
