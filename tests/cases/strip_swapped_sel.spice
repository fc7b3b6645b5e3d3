* strip_swapped_sel.spice  the strip with select lines 3 and 4 swapped
* A deliberate test input: rdac8_strip_swapped calls rdac8_strip with its
* SEL3 and SEL4 ports crossed, so row 3's select drives the core's row 4.
.subckt rdac8_strip_swapped D7 D6 D5 D4 D3 D2 D1 D0 LOAD VCCD VDDA VSS SEL0
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ SEL15 LEAF0 LEAF1 LEAF2 LEAF3 LEAF4 LEAF5 LEAF6 LEAF7 LEAF8 LEAF9 LEAF10
+ LEAF11 LEAF12 LEAF13 LEAF14 LEAF15 LEAFB0 LEAFB1 LEAFB2 LEAFB3 LEAFB4 LEAFB5
+ LEAFB6 LEAFB7 LEAFB8 LEAFB9 LEAFB10 LEAFB11 LEAFB12 LEAFB13 LEAFB14 LEAFB15
+ C1 C1B C2 C2B C3 C3B
X1 D7 D6 D5 D4 D3 D2 D1 D0 LOAD VCCD VDDA VSS SEL0 SEL1 SEL2 SEL4 SEL3 SEL5
+ SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 LEAF0 LEAF1 LEAF2
+ LEAF3 LEAF4 LEAF5 LEAF6 LEAF7 LEAF8 LEAF9 LEAF10 LEAF11 LEAF12 LEAF13 LEAF14
+ LEAF15 LEAFB0 LEAFB1 LEAFB2 LEAFB3 LEAFB4 LEAFB5 LEAFB6 LEAFB7 LEAFB8 LEAFB9
+ LEAFB10 LEAFB11 LEAFB12 LEAFB13 LEAFB14 LEAFB15 C1 C1B C2 C2B C3 C3B
+ rdac8_strip
.ends rdac8_strip_swapped
