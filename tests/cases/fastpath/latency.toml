# Latency table written here for the fast path model's tests, shaped like the generator's
[corner.tt]
falling_threshold_mv_ns = 14.0
rising_threshold_mv_ns = 14.0
falling_overdrive_mv_ns = [1.0, 4.0, 16.0, 64.0]
falling_latency_ns = [6.0, 3.0, 1.9, 1.5]
rising_overdrive_mv_ns = [1.0, 4.0, 16.0, 64.0]
rising_latency_ns = [6.0, 3.0, 1.9, 1.5]
falling_release_ns = 1.0
rising_release_ns = 1.0
