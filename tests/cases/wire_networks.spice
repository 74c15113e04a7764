* Small resistor networks of known effective resistance
.subckt networks A B
* series: 1.5 + 2.5
Rw0 S S__n1 1.5
Rw1 S__n1 S__n2 2.5
* parallel: 3 || 6
Rw2 P P__n1 3
Rw3 P P__n1 6
* bridge: 1 and 2 from B, 3 and 4 to B__e, 5 across
Rw4 B B__c 1
Rw5 B B__d 2
Rw6 B__c B__e 3
Rw7 B__d B__e 4
Rw8 B__c B__d 5
* two terminals joined: 2 each to a middle node, then 1 on
Rw9 J__t0 J__m 2
Rw10 J__t1 J__m 2
Rw11 J__m J__t2 1
* one Via1 cut (9 ohm) and a four-cut array (2.25 ohm) between wires
Rw12 V V__n1 0.38
Rw13 V__n1 V__n2 9
Rw14 V__n2 V__n3 2.25
Rw15 V__n3 V__n4 0.42
* a piece of another net
Rw16 X X__n1 1
Cc0 S 0 1f
.ends networks
