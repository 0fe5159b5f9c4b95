* Norton input source, 1 Mohm and 2 pF to mid-supply; Iin carries the signal
Rnorton in vmid 1meg
Cnorton in vmid 2p
