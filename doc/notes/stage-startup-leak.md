# Start-up device left on in the PMOS reference

The first PMOS-side start-up sensed its node with a 0.3u/20u NMOS pull-down whose gate sat at
VDDIO. At 3.3 V that device sank about 6 uA, the 1u sensor PMOS could not lift the node, and the
start-up device kept injecting 11 uA into the reference, which tripled the PMOS tail.

Fix: both start-ups now use the same form. A weak PMOS with its gate on VSS pulls the sense
node up, and a 4u/0.5u NMOS on the running reference (nb or pn) pulls it down to about 30 mV, so
MS1 and MS4 are off in operation. The check is the sense node voltage in the op of every corner.
