* Placeholder until scripts/draw_clamp_core.py writes it; 0.075 Ohm in each rail is the estimate of the first cut
* ==============================================================================
* clamp_rails.spice : drawn rail resistance in series with the macro
* ==============================================================================
.subckt clamp_rails VDDPIN VDD VSSPIN VSS
xrvdd VDDPIN VDD Rparasitic R=0.075
xrvss VSS VSSPIN Rparasitic R=0.075
.ends clamp_rails
