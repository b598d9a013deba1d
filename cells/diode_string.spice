* ==============================================================================
* diode_string.spice : npn13G2 base-emitter trigger string
* ==============================================================================
* The collectors are the isolating wells of the string devices, so all of them
* sit on WELL. Every device is Nx = 1 because a larger emitter raises the
* Darlington leakage more than it helps the trigger. Six devices instead of
* four cut the typical-corner leakage from 1.88 to 1.42 nA in the design map
* at no cost at 125 C.

.subckt diode_string TOP BOT WELL VSS
xq1 WELL TOP  mid1 VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ top device, saturates first at 125 C
xq2 WELL mid1 mid2 VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ minimum emitter, least leakage
xq3 WELL mid2 mid3 VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ minimum emitter
xq4 WELL mid3 mid4 VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ minimum emitter
xq5 WELL mid4 mid5 VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ minimum emitter
xq6 WELL mid5 BOT  VSS npn13G2 Nx=1 le=0.96u we=0.12u   $ bottom device, carries the Darlington current
.ends diode_string
