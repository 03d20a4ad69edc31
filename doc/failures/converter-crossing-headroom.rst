Converter input device at the fast low-supply crossing
======================================================

At ff, 1.62 V, 85 C the first folded converter reached only C = 0.89 at VIN = 1.4 V, because
its native input device left saturation and stopped steering the last part of the current. The
folds now sit as high as their units allow, from the shortest cascode bias resistor that keeps
them saturated at ss and ff, and each output keeps a floor, so the pair is fully steered before
VIN reaches 1.4 V. The input device is still out of saturation at 1.4 V there by the model's
margin (-73 mV), but C(1.4 V) is 0.853 at ff, 1.62 V against 0.856 at ff, 1.98 V at code 8, so
the crossing no longer loses steering.
