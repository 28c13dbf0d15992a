* Bias chain of the model's block benches
vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 {vdd}
vfast fast 0 0
xref en_a iref vdda 0 bias_ref
xmir iref en_a hi_a fast vg vca vcb vbf vdda 0 mode_mirror
