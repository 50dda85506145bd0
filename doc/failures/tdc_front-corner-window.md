# Delay spread breaks the 2 to 8 ns window at the corners

The first tdc_front delayed the reference through one RC (res_high_po and cap_mim_m3_1) and used that delayed edge for both phases. The window then needs the delay between 2.0 and 2.9 ns, because the high-phase stop comes a half period plus the delay after the rising edge. The RC follows the kit's corners (sheet resistance 277 to 370 ohm/sq, MIM 1.78 to 2.23 fF/um2, and +0.5e-3/C on the resistor), about 2:1 from ff at -40 C to ss at 125 C, so no single delay fits. In the pfd bench the low-phase stop came 1.88 ns after the reference edge at ff. At ss the rising and falling delays also drifted apart by 0.55 ns, because the sensing inverter saw the slow RC edge and its threshold moved.

The two phases now take different paths, because only their sum has to be one period. The high phase uses the undelayed reference through two inverters, so its stop lands about 0.3 ns after the falling edge. The low phase uses a chain of four equal RC sections, each driven and sensed by the same inverter, which puts its stop 2.2 ns (ff) to about 4.5 ns (ss) after the rising edge, well inside the window. Two sections in a row see opposite edges, so the threshold error of one cancels in the next and the rising and falling delays stay equal. Each phase has one inverter more on one of its edges, and the two cancel in the sum. A NAND with comp gates the chain so that it draws nothing in normal mode.

The pfd bench at ff gave out_window_ns_min = 2.19 ns, out_window_ns_max = 5.34 ns and comp_sum_ns = 10.06 ns (schematic, ff, 1.89 V, -40 C), with the selects still NMOS passes. At ss, after they became transmission gates (see the note on the NMOS passes), it gave 4.66 ns, 5.84 ns and 9.85 ns (schematic, ss, 1.71 V, 125 C). The low-phase stop at ss therefore comes only about 0.3 ns before the falling reference edge, so the logic must take that word on a rising edge.
