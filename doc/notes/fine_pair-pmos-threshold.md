# fine_pair: standard pfet varactor sits at its threshold

The PMOS varactor unit was first tried with sky130_fd_pr__pfet_01v8. In the high state its gate sits 0.8 to 1.0 V below the channel (the source level of pair B, slow to fast), and the sizing tables give a threshold of 0.84 to 1.08 V for that device at l = 0.5 um over the corners. The unit therefore works in weak inversion. A small-signal C-V at 4 GHz (one device, source and drain on the control node, well on vdd, schematic, tt) gave 3.16 fF/um in the high state with the gate at 0.8 V and 2.17 fF/um at 1.0 V, a 31% change over the range of source levels, so the fine range would have moved with the corner and with the tank amplitude.

The units now use sky130_fd_pr__pfet_01v8_lvt at its minimum length of 0.35 um. The same C-V at l = 0.35 um gave 2.80 to 2.69 fF/um in the high state and 0.59 fF/um in the low state between 0.8 and 1.0 V at tt, a change of 4%. The difference of high and low was 2.11 fF/um at tt (gate at 0.97 V), 2.15 fF/um at slow (0.8 V) and 2.20 fF/um at fast (1.0 V). The sizing tables hold no lvt pfet, so the widths come from this C-V.
