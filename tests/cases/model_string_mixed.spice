* string cell with one device of another emitter length
.subckt diode_string TOP BOT WELL VSS
xq1 WELL TOP  mid1 VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ top device
xq2 WELL mid1 BOT  VSS npn13G2 Nx=1 le=1.92u we=0.12u   $ longer emitter
.ends diode_string
