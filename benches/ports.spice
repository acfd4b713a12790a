* port 1, 50 ohm a side through off-chip 100 nF
rsource_p emf1_p port1_p 50 noisy=0
rsource_n emf1_n port1_n 50 noisy=0
ccouple1_p port1_p in_p 100n
ccouple1_n port1_n in_n 100n

* port 2, 200 fF pad each side, 100 nF to 50 ohm
cpad_p out_p 0 200f
cpad_n out_n 0 200f
ccouple2_p out_p port2_p 100n
ccouple2_n out_n port2_n 100n
rload_p port2_p emf2_p 50 noisy=0
rload_n port2_n emf2_n 50 noisy=0

* powered up
vpd pd 0 0

* pad and protection capacitance on each input, none unless a design run sets it
.param input_pad=0
cinpad_p in_p 0 {input_pad}
cinpad_n in_n 0 {input_pad}
