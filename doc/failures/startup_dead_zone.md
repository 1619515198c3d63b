# Start-up slewing through the control dead zone

## Symptom
With the tail control on a PMOS that starts off and the compensation to VDD,
the tail started at full current and the amplitude ran into the supply (1.1 V
to 1.2 V peak). The loop amplifier then slewed its output through half a volt
that moved nothing, since the amplitude stayed clipped. At slow_cold the
amplitude reached its band only after 170 ns.

With the compensation moved to VSS instead, the amplitude collapsed to
nothing for 30 ns at fast_cold: VCTRL stayed put while the supply ramp went
on, so the PMOS control device's Vsg grew and cut the tail.

## Cause
The loop amplifier slews at 10 uA into 0.8 pF, and the control device and
the compensation capacitor were referenced to different rails.

## Fix
The tail is controlled by an NMOS (MNC in vt_tail) whose source is
degenerated to VSS, in series with a 100 uA limit that fixes the full
current, and the compensation goes to VSS. VCTRL starts at VSS with the tail
off, and the loop raises the current until the amplitude meets the
setpoint, so the amplitude approaches its band from below. In the scratch
runs of the core at codes 0 and 31 the amplitude entered its band within
50 ns to 90 ns at the four corners.
