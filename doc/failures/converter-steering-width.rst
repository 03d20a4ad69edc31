Converter steering width
========================

The first converter steered C from 0 to 1 over only about 0.25 to 0.3 V on each side of VREF, so its largest dC/dVIN was 1.7 to 2.6 per volt against about 1 per volt, at tt and worst at ss, 1.62 V, -40 C.
Its nfet_01v8_lvt pair needs about 0.6 V of VGS at 10 µA at ss, and the receiving diodes held the pair's drains near VDD - 0.8 V, so the VIN-side tail ran out of headroom at VIN = 0.4 V while the VIN device left saturation at 1.4 V.
The pair is now folded into PMOS sources of ITAIL with PMOS cascodes to the outputs, which keeps its drains 0.25 to 0.35 V below VDD, and it is made of nfet_03v3_nvt devices, whose VGS stays between 0.06 and 0.36 V at ss.
With a 28.8 kΩ degeneration resistor, C at 20 µA is at most 0.04 at 0.4 V and at least 0.956 at 1.4 V at tt, ss and ff, and the largest dC/dVIN is 1.07 to 1.17 per volt.
