# Preset follower offset

The preset followers first used rvt l=40n mirror loads. Their diode voltage sat near 0.4 V while the
output sat at vlo (0.2 V) or at vhi (0.5 V from the other rail), so the mirror copied the wrong current
and the followers settled 42 mV above vlo and 63 mV below vhi (DC operating point, tt, schematic).

The mirrors were changed to slvt with enough fins that the diode voltage lies close to the output, and
the pair and tail were scaled together to keep the drive. The DC error is now about 1.2 mV at tt. At ss the
vhi follower still ends about 8 mV low, because vhi rises to 0.54 V there and the pmos mirror runs out
of headroom.
