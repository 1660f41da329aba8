# A Tiny Note on 8T-SRAM Read Ports

The read port shifts by ΔVₜₕ = 12.5 mV.	 

No newline ends this line.