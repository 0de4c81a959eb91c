# Start-up bench: "timestep too small" at the IBIAS node

Seen: startup bench at typical (18.5 us, as the power-on detector releases the codes) and
fast_hot (12 us): ngspice stopped with "timestep too small, trouble with node ibias".

Cause: the bench's IBIAS source was a behavioural current that followed v(VDD) of the
ramping supply; its derivative with respect to the supply node entered the Jacobian of
the whole IP at every switching event, and the time step collapsed there.

Fix: the bench's bias source is an independent current that ramps from 0 to 10 uA with
VDD (0 to 10 us), with its 10 MOhm and 1 pF as before. The start-up bench now runs at the
three corners (`signoff sim ... startup --corner C`, schematic, 2026-12-21: settle 13.0 to 14.3 us, short current with VDDD absent 5.25 to 5.28 mA).
