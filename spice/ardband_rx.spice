.subckt ardband_rx vdd vss in_p in_n rx_p rx_n range_lo pd
xamp vdd vss in_p in_n out_p out_n range_lo pd ardband_amp
xlimiter vdd vss out_p out_n rx_p rx_n pd limiter
.ends ardband_rx
