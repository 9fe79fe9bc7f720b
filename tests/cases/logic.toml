# Cases of the logic bench

# Settings of the logic and the transmitter
# The signature is the Manchester code of the bits 9571 (hex), chosen for at
# least 14 chip errors against every other alignment of the preamble, the
# signature and silence. Times are in microseconds.
[settings]
clock_hz = 1.6e6
period = 1024
on_time = 480
settle_cycles = 5
signature = "96666a56"
allowance = 3
chip_rate = 200e3
preamble_bits = [0, 0, 0, 0, 0, 0, 0, 0]
emf_v = 0.02
edge_ns = 20
reset_release_us = 1.0
slicer_offset_mv = 10

[[case]]
name = "signature_wakes"
pattern = "signature"
start_us = 30.3
stop_us = 320
wake = true

[[case]]
name = "allowed_errors_wake"
pattern = "signature"
flips = [5, 16, 27]
start_us = 30.3
stop_us = 320
wake = true

[[case]]
name = "one_error_too_many_stays"
pattern = "signature"
flips = [5, 10, 16, 27]
start_us = 30.3
stop_us = 320
wake = false

[[case]]
name = "random_data_stays"
pattern = "random"
bits = 28
seed = 1
start_us = 10.3
stop_us = 320
wake = false

[[case]]
name = "no_carrier_stays"
pattern = "none"
stop_us = 320
wake = false

[[case]]
name = "offset_1mhz_wakes"
pattern = "signature"
offset_mhz = 1.0
start_us = 30.3
stop_us = 320
wake = true

# The last chip ends one chip after listen falls, so a match would come
# only outside the window.
[[case]]
name = "outside_listen_stays"
pattern = "signature"
start_us = 66.3
stop_us = 330
wake = false

# One whole period and the start of the next
[[case]]
name = "duty_cycle"
pattern = "none"
stop_us = 700
wake = false
duty_cycle = true
