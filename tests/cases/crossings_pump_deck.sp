pump deck cut to its held sweep
vsupply vdd 0 1.8
.control
let dcup = vector(9)
foreach level 0.5 0.7 0.9 1.1 1.3
  tran 5p 33n 0 5p
end
print lock_offset_ps

* held: one side switched on, dc
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  op
end
print dc_mismatch_pct

* leakage: en low
op
print leak_na
.endc
.end
