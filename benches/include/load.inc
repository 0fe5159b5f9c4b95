* 50 ohm load to mid-supply, Vload senses the output current (positive out of OUT)
Vload out out_load 0
Rload out_load vmid 50
