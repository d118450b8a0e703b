# dutyreg: OTA mirror threshold left the output off balance

The first integrator used regular `pfet_01v8` devices (w=2, l=4) as the OTA's current-mirror load.
At 2.5 uA their source-gate voltage is about 1.37 V, so the diode node sat at 0.43 V and the amplifier
was balanced only with vadj near 0.43 V. The buffer needs vadj near 1.0 V at tt, and holding it there
cost a systematic input offset of about 7 mV (0.4% of duty), with a DC gain near 80. At ff and -40 °C the
low diode node would also have pushed the input pair towards triode. The mirror now uses `pfet_01v8_lvt`
devices of the same size. The diode node sits at 0.90 V, the offset at vadj = 0.98 V fell to 0.5 mV and
the gain rose to about 110 (DC sweep at tt).
