# glorz datasheet

glorz is an 8-bit, 200 MS/s return-to-zero current-steering DAC on SKY130 for the IF transmit path of an automotive V2X transceiver. It sinks 4.00 mA full scale from a doubly terminated 50 ohm differential load, so one LSB is 15.69 uA or 0.784 mV of differential output. The output returns to zero in every clock-low half, because each cell's latch drives both of its switch gates high there. After reset the IP calibrates the offset of that zero half by itself, in 87 clock cycles, and then holds its trim code.

```
 CLK ──┬─► clock_buffer ──CLKD──► rz_latch x19 ──DP/DN──► current_array ──┬──► OUTP, OUTN
       │   D_T[14:0], D_B[3:0] ──►                            ▲ VBN, VBC   │
       │   IREF ──► bias_gen ─────────────────────────────────┘            │
       │               └── IBSENSE ──┐   trim_array (zero half only) ◄─────┤
       │                             │        ▲ TRIM[4:0], ZERO            │
       └────────────────────────► offset_sensor ◄──────────────────────────┘
 RST_N ──► trim_search ◄── DECISION ──┘   SENSE_EN, AUTOZERO, STROBE_EN ──► sensor;  CAL_DONE ──► pin
```

@RESULTS@
