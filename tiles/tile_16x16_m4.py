# Lengths and widths in um, widths per finger. Every field of every cell is given.

TILE = dict(
    name="tile_16x16_m4",
    kit="ihp-sg13g2",
    vdd=1.2,
    rows=16,
    columns=16,
    mux=4,
    sizes=dict(
        # 6T cell; cell_width is the column pitch Wb
        bitcell=dict(access_width=0.30, pulldown_width=0.54, pullup_width=0.30, length=0.13, cell_width=3.80),

        # pMOS loads of DL and DLB, A B B A, fingers per side
        dl_load=dict(width=1.0, length=0.30, fingers=2),

        # pMOS Y switch from DL and DLB to CD and CDB
        y_switch=dict(width=2.3, length=0.13),

        # nMOS write switch from DL and DLB to WD and WDB
        write_switch=dict(width=1.0, length=0.13),

        # pMOS loads of CD and CDB, A B B A, fingers per side
        cd_load=dict(width=1.0, length=0.30, fingers=2),

        # npn13G2 pair: units per side, rppd collector loads, tail switch and mirror
        hbt_sense=dict(rows=4, load_width=1.0, load_length=7.3, switch_width=5.0, switch_length=0.13,
                       tail_width=5.0, tail_length=0.5),

        # rppd reference, diode pair, PD switch and NBIAS pull-down
        sense_bias=dict(switch_width=8.0, switch_fingers=4, switch_length=0.13, resistor_width=1.0,
                        resistor_length=12.5, reference_width=5.0, reference_length=0.5, pulldown_width=0.5,
                        pulldown_length=0.13),

        # sense latch: nMOS input pair A A B B B B A A, double-tail second stage, NAND2 output latch
        sense_latch=dict(input_width=1.0, input_length=0.5, input_fingers=4, tail_width=0.5, tail_length=0.4,
                         precharge_width=1.0, reset_width=2.0, cross_n_width=1.0, cross_p_width=3.0, switch_width=3.0,
                         latch_length=0.26, logic_n_width=0.5, logic_p_width=1.0, logic_length=0.13),

        # word driver: three inverters from the row gate to the word line, fingers a stage
        word_driver=dict(nmos_width=0.45, pmos_width=0.69, length=0.13, first=1, second=3, last=7),

        # write driver: NAND2 pull-downs and pull-ups in fingers, and the D inverter
        write_driver=dict(nmos_width=0.50, pmos_width=0.30, stacks=4, inverter_nmos=0.50, inverter_pmos=0.30,
                          length=0.13),

        # logic cells at the row height; fingers in parallel, one a device in the NAND and NOR gates
        inv_1=dict(nmos_width=0.40, pmos_width=0.60, length=0.13, fingers=1),
        inv_2=dict(nmos_width=0.40, pmos_width=0.60, length=0.13, fingers=2),
        inv_4=dict(nmos_width=0.40, pmos_width=0.60, length=0.13, fingers=4),
        inv_8=dict(nmos_width=0.40, pmos_width=0.60, length=0.13, fingers=8),
        inv_16=dict(nmos_width=0.40, pmos_width=0.60, length=0.13, fingers=16),
        nand2=dict(nmos_width=0.50, pmos_width=0.50, length=0.13, fingers=1),
        nor2=dict(nmos_width=0.30, pmos_width=0.80, length=0.13, fingers=1),
        nand3=dict(nmos_width=0.50, pmos_width=0.45, length=0.13, fingers=1),

        # delay stage: an inverter at this length, then one at the minimum length with these fingers
        delay=dict(nmos_width=0.30, pmos_width=0.40, length=1.0, fingers=1),

        # output driver of the slice's Q: two inverters, fingers a stage
        output_driver=dict(nmos_width=0.40, pmos_width=0.60, length=0.13, first=1, second=4),

        # rising-edge D flop at the row height: transmission-gate latches, clocked feedback, own clock inverters
        flop=dict(latch_nmos=0.30, latch_pmos=0.40, gate_nmos=0.30, gate_pmos=0.40, clock_nmos=0.50, clock_pmos=0.60,
                  storage_nmos=0.50, storage_pmos=0.60, output_nmos=0.50, output_pmos=0.60, output_fingers=2,
                  length=0.13),

        # control block: delay stages and inv_1 pairs of the timing chains
        control=dict(wlen_stages=2, wlen_pairs=2, sense_stages=2, sense_pairs=1, filter_stages=2),
    ),
)
