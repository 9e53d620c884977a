# Block figures typed in from schematic runs of `signoff sim signoff/pasquad.toml BENCH --corner C`
# (ringdiv, vco, loop) and the pump's and filter's datasheets. The testbench builds the plant's
# 128 trim frequencies and 16 band frequencies from them (benches/logic.py, corner_parameters).

[tt]
source = "schematic: ringdiv, vco and loop benches at tt (1.80 V, 27 C); cp and lpf datasheets at tt"
vdd_v = 1.80
ring_code0_hz = 1047e6
ring_trimmed_code = 32
ring_trimmed_hz = 753.1e6
ring_code127_hz = 368e6
ring_lock_ghz = [2.7487, 3.3675]
# band frequencies at vmid from the loop bench's band search at tt
vco_at_vmid_ghz = [3.2073, 3.1748, 3.1417, 3.1111, 3.0783, 3.0495, 3.0201, 2.9928,
                   2.9623, 2.9365, 2.9102, 2.8857, 2.8596, 2.8363, 2.8125, 2.7902]
kvco_mhz_v = [81.5, 87.0]
icp_ua = [579.6, 581.1]
filter_total_pf = 31.8

[ss]
source = "schematic: ringdiv and vco benches at ss (1.71 V, 85 C, R and C high); cp and lpf datasheets at ss"
vdd_v = 1.71
ring_code0_hz = 886e6
ring_trimmed_code = 15
ring_trimmed_hz = 753.4e6
ring_code127_hz = 330e6
ring_lock_ghz = [2.7300, 3.2812]
# band 0 at 1.3 V and band 15 at 0.5 V, settled
vco_ends_ghz = [3.137, 2.641]
kvco_mhz_v = [79.7, 95.2]
icp_ua = [469.2, 471.5]
filter_total_pf = 35.6

[ff]
source = "schematic: ringdiv and vco benches at ff (1.89 V, -40 C, R and C low); cp and lpf datasheets at ff"
vdd_v = 1.89
ring_code0_hz = 1203e6
ring_trimmed_code = 49
ring_trimmed_hz = 747.2e6
ring_code127_hz = 402e6
ring_lock_ghz = [2.7487, 3.4613]
vco_ends_ghz = [3.313, 2.859]
kvco_mhz_v = [74.3, 80.4]
icp_ua = [730.6, 729.6]
filter_total_pf = 28.2
