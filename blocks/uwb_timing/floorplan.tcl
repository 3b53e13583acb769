# Floorplan of uwb_timing: the delay line, its bias DAC, the tap muxes and the gate row
name uwb_timing

# Delay line in one row inside its ring. The trim inverters and the vbn and
# vbp mirrors stand above it in one ring, lowered or raised so that their
# vdd rails line up; inv2 stands apart because abutted inverters join out to
# in. The reference cell has its own ring at the top.
#
# The muxes t1 and t2 stand below the line, each in its own ring, with the
# same placement, so that each tap drops on Metal3 straight through the
# first-level leaf of t1 to that of t2. Leaf i stands under the junction of
# tap 2i, 0.3 um west of it, so tap 2i falls on its b riser; tap 2i+1 comes
# along the channel above t1 to the a pin. A leaf never abuts a first-level
# leaf on its west side, because its y would take that leaf's b.
#
# The select compare stands in the free west ends of the mux rows, where the
# select tracks begin: the equality leaves in t1 and the greater-than chain
# with the enable buffers in t2. The gate row below t2 holds the restore and
# delay inverters, the AND and hold leaves and the two pulse buffers. It
# follows the first inverter of mux t2, so that the mux outputs drop through
# the gap after it, and it stays clean when the line grows.
groups {
    line {
        at {0.57 15.57}
        ring {type ptap width 0.3 sides {n e s w}}
        rows {
            {
                buffer uwb_inverter
                u0 uwb_delay_cell
                u1 uwb_delay_cell
                u2 uwb_delay_cell
                u3 uwb_delay_cell
                u4 uwb_delay_cell
                u5 uwb_delay_cell
                u6 uwb_delay_cell
                u7 uwb_delay_cell
            }
        }
    }
    bias {
        at {0.57 25.8}
        ring {type ptap width 0.3 sides {n e s w}}
        cells {
            inv0 {cell uwb_inverter_plain at {0 0.33}}
            mirror_vbn {cell uwb_bias_vbn at {3.02 0.33}}
            inv1 {cell uwb_inverter_plain at {7.28 0.33}}
            inv2 {cell uwb_inverter_plain at {11.28 0.33}}
            mirror_vbp {cell uwb_bias_vbp at {29.09 0}}
        }
    }
    reference {
        at {0.57 36.3}
        ring {type ptap width 0.3 sides {n e s w}}
        rows {
            {
                mirror_ref uwb_bias_ref
            }
        }
    }
    t1 {
        at {0.57 7.77}
        ring {type ptap width 0.3 sides {n e s w}}
        cells {
            cmp_eq1 {cell uwb_mux_leaf_min at {0 0}}
            cmp_eq1_inv {cell uwb_inverter_small at {{cmp_eq1.vdd e} 0}}
            cmp_eq2 {cell uwb_mux_leaf_min at {{cmp_eq1_inv.vdd e 0.8} 0}}
            cmp_eq2_inv {cell uwb_inverter_small at {{cmp_eq2.vdd e} 0}}
            t1_l1_0 {cell uwb_mux_leaf_min at {{u0.out e -0.3} 0}}
            t1_l2_0 {cell uwb_mux_leaf at {{t1_l1_0.vdd e} 0}}
            t1_l3 {cell uwb_mux_leaf at {{t1_l2_0.vdd e} 0}}
            t1_inv0 {cell uwb_inverter_plain at {{t1_l3.vdd e} 0}}
            t1_l1_1 {cell uwb_mux_leaf_min at {{u2.out e -0.3} 0}}
            t1_inv1 {cell uwb_inverter_plain at {{t1_l1_1.vdd e} 0}}
            t1_l1_2 {cell uwb_mux_leaf_min at {{u4.out e -0.3} 0}}
            t1_l2_1 {cell uwb_mux_leaf at {{t1_l1_2.vdd e} 0}}
            t1_inv2 {cell uwb_inverter_plain at {{t1_l2_1.vdd e} 0}}
            t1_l1_3 {cell uwb_mux_leaf_min at {{u6.out e -0.3} 0}}
        }
    }
    t2 {
        at {0.57 0.57}
        ring {type ptap width 0.3 sides {n e s w}}
        cells {
            cmp_gt0 {cell uwb_mux_leaf_min at {0 0}}
            cmp_gt1 {cell uwb_mux_leaf_min at {{cmp_gt0.vdd e} 0}}
            cmp_gt2 {cell uwb_mux_leaf_min at {{cmp_gt1.vdd e} 0}}
            cmp_en1 {cell uwb_inverter_small at {{cmp_gt2.vdd e} 0}}
            cmp_en2 {cell uwb_inverter_small at {{cmp_en1.vdd e} 0}}
            t2_l1_0 {cell uwb_mux_leaf_min at {{u0.out e -0.3} 0}}
            t2_l2_0 {cell uwb_mux_leaf at {{t2_l1_0.vdd e} 0}}
            t2_l3 {cell uwb_mux_leaf at {{t2_l2_0.vdd e} 0}}
            t2_inv0 {cell uwb_inverter_plain at {{t2_l3.vdd e} 0}}
            t2_l1_1 {cell uwb_mux_leaf_min at {{u2.out e -0.3} 0}}
            t2_inv1 {cell uwb_inverter_plain at {{t2_l1_1.vdd e} 0}}
            t2_l1_2 {cell uwb_mux_leaf_min at {{u4.out e -0.3} 0}}
            t2_l2_1 {cell uwb_mux_leaf at {{t2_l1_2.vdd e} 0}}
            t2_inv2 {cell uwb_inverter_plain at {{t2_l2_1.vdd e} 0}}
            t2_l1_3 {cell uwb_mux_leaf_min at {{u6.out e -0.3} 0}}
        }
    }
    gate {
        at {0.57 -6.63}
        ring {type ptap width 0.3 sides {n e s w}}
        cells {
            and_dummy {cell uwb_inverter at {0 0}}
            and_r1 {cell uwb_inverter_small at {{t2_inv0.vdd e 5.21} 0}}
            and_r2 {cell uwb_inverter_small at {{and_r1.vdd w -28.61} 0}}
            and_r2b {cell uwb_inverter at {{and_r2.vdd e} 0}}
            and_l1 {cell uwb_inverter_small at {{and_r2b.vdd e} 0}}
            and_l2 {cell uwb_inverter_small at {{and_l1.vdd e} 0}}
            and_l3 {cell uwb_inverter_small at {{and_l2.vdd e} 0}}
            and_l4 {cell uwb_inverter_small at {{and_l3.vdd e} 0}}
            and_r1b {cell uwb_inverter at {{and_r1.vdd e} 0}}
            and_s {cell uwb_inverter at {{and_r1b.vdd e} 0}}
            and_sb {cell uwb_mux_leaf_gate at {{and_s.vdd e 0.8} 0}}
            and_a {cell uwb_mux_leaf_gate at {{and_sb.vdd e 0.8} 0}}
            and_g {cell uwb_mux_leaf_gate at {{and_a.vdd e} 0}}
            and_o1 {cell uwb_inverter_small at {{and_g.vdd e} 0}}
            and_o2 {cell uwb_inverter at {{and_o1.vdd e} 0}}
            and_hold {cell uwb_mux_leaf_gate at {{and_o2.vdd e} 0}}
            buf_p1 {cell uwb_inverter_small at {{and_hold.vdd e} 0}}
            buf_p2 {cell uwb_inverter_plain at {{buf_p1.vdd e} 0}}
            buf_d1 {cell uwb_inverter_small at {{buf_p2.vdd e 0.8} 0}}
            buf_d2 {cell uwb_inverter_plain at {{buf_d1.vdd e} 0}}
        }
    }
    drive {
        at {0.57 -20.86}
        ring none
        cells {
            gatedrive {cell uwb_gate at {{buf_p2.vdd e -82.55} 0}}
        }
    }
}

# Metal3 runs along the channels and Metal2 drops from the pins across them,
# with Metal4 over the reference cell to its upper-row pins and its out net:
# below the bias ring b2b at 22.3, b1b 22.9, b0b 23.5, vbn 24.1 and vbp 24.7
# um; above it vdd at 32.8 (Metal2), b2b 33.4, trim[2] 34.0, trim[1] 34.6
# and trim[0] 35.2 um. The odd taps and vdd of the muxes run along the
# channel under the line at 14.5 um.
straps {
    vss_rings {layer m2 width 0.2 path {{0.18 21.62} {y 36.0}}
        vias {{0.18 21.62} {0.18 25.41} {0.18 36.0}}}

    # Supply
    vdd_inv2 {layer m1 width 0.34 path {{inv1.vdd e} {inv2.vdd w}}}
    vdd_vbp {layer m1 width 0.34 path {{inv2.vdd e} {mirror_vbp.vdd w}}}
    vdd {layer m2 width 0.2 path {{mirror_vbp.vdd e -0.4} {x mirror_vbp.vdd e 1.3} {y 32.8}
        {x mirror_ref.vdd e 0.9} {y mirror_ref.vdd} {x mirror_ref.vdd e -0.4}} vias {0 5}}
    vdd_line {layer m2 width 0.2 path {{mirror_vbp.vdd e 1.3} {y buffer.vdd}} vias {1}}

    # Complement bits
    b0b {layer m3 width 0.2 path {{inv0.out} {y 23.5} {x mirror_vbn.b0b}} vias {0 2}}
    b0b_vbn {layer m2 width 0.2 path {{mirror_vbn.b0b} {y 23.5}}}
    b1b_vbn {layer m2 width 0.2 path {{mirror_vbn.b1b} {y 22.9}}}
    b1b {layer m3 width 0.2 path {{strap b1b_vbn} {x inv1.out}} vias {0 1}}
    b1b_inv {layer m2 width 0.2 path {{inv1.out} {y 22.9}}}
    b2b_vbn {layer m2 width 0.2 path {{mirror_vbn.b2b} {y 22.3}}}
    b2b_low {layer m3 width 0.2 path {{strap b2b_vbn} {x inv2.out}} vias {0 1}}
    b2b_down {layer m2 width 0.2 path {{inv2.out} {y 22.3}}}
    b2b_up {layer m2 width 0.2 path {{inv2.out} {y 33.4}}}
    b2b_high {layer m3 width 0.2 path {{strap b2b_up} {x mirror_ref.b2b}} vias {0 1}}
    b2b_ref {layer m2 width 0.2 path {{mirror_ref.b2b} {y 33.4}}}

    # Bias nets, down to the line's tracks in u4
    vbn {layer m3 width 0.2 path {{mirror_vbn.ref 0.3} {y 24.1} {x u4.vbn w 2.0} {y u4.vbn}}
        vias {0 3}}
    vbn_vbp {layer m3 width 0.2 path {{mirror_vbp.out 0.45} {y 24.1}} vias {0}}
    vbp_drop {layer m4 width 0.2 path {{mirror_ref.out} {y 24.7}} vias {1} stacks {0}}
    vbp {layer m3 width 0.2 path {{strap vbp_drop} {x mirror_vbp.ref 0.5}}}
    vbp_link {layer m3 width 0.2 path {{strap vbp_drop} {x u4.vbp w 3.0}}}
    vbp_vbp {layer m3 width 0.2 path {{mirror_vbp.ref 0.5} {y 24.7}} vias {0}}
    vbp_line {layer m3 width 0.2 path {{u4.vbp w 3.0} {y 24.7}} vias {0}}

    # Trim bits from their ports
    trim0 {layer m3 width 0.2 path {{0.24 35.2} {x inv0.in 0.2} {x mirror_vbp.b0}
        {x mirror_ref.b0}} vias {1 2}}
    trim0_inv {layer m2 width 0.2 path {{inv0.in} {x inv0.in 0.2} {y 35.2}}}
    trim0_vbp {layer m2 width 0.2 path {{mirror_vbp.b0} {y 35.2}}}
    trim0_ref {layer m4 width 0.2 path {{mirror_ref.b0} {y 35.2}} vias {0 1}}
    trim1 {layer m3 width 0.2 path {{0.24 34.6} {x inv1.in 0.2} {x mirror_vbp.b1}
        {x mirror_ref.b1}} vias {1 2}}
    trim1_inv {layer m2 width 0.2 path {{inv1.in} {x inv1.in 0.2} {y 34.6}}}
    trim1_vbp {layer m2 width 0.2 path {{mirror_vbp.b1} {y 34.6}}}
    trim1_ref {layer m4 width 0.2 path {{mirror_ref.b1} {y 34.6}} vias {0 1}}
    trim2 {layer m3 width 0.2 path {{0.24 34.0} {x inv2.in 0.2} {x mirror_vbp.b2}} vias {1 2}}
    trim2_inv {layer m2 width 0.2 path {{inv2.in} {x inv2.in 0.2} {y 34.0}}}
    trim2_vbp {layer m2 width 0.2 path {{mirror_vbp.b2} {y 34.0}}}

    # Mux supply: vdd round the east end of the line, vss through the rings
    t1_vdd_l1_1 {layer m1 width 0.34 path {{t1_inv0.vdd e} {t1_l1_1.vdd w}}}
    t1_vdd_l1_2 {layer m1 width 0.34 path {{t1_inv1.vdd e} {t1_l1_2.vdd w}}}
    t1_vdd_l1_3 {layer m1 width 0.34 path {{t1_inv2.vdd e} {t1_l1_3.vdd w}}}
    t2_vdd_l1_1 {layer m1 width 0.34 path {{t2_inv0.vdd e} {t2_l1_1.vdd w}}}
    t2_vdd_l1_2 {layer m1 width 0.34 path {{t2_inv1.vdd e} {t2_l1_2.vdd w}}}
    t2_vdd_l1_3 {layer m1 width 0.34 path {{t2_inv2.vdd e} {t2_l1_3.vdd w}}}
    vdd_mux {layer m2 width 0.2 path {{mirror_ref.vdd e 0.9} {y 32.8} {x u7.vdd e 1.5} {y 14.5}
        {x t1_inv2.vdd e 6.0} {y t1_inv2.vdd} {y t2_inv2.vdd}} vias {5 6}}
    vss_mux {layer m2 width 0.2 path {{0.18 -3.8} {y 15.15}}
        vias {{0.18 -3.8} {0.18 3.4} {0.18 10.6} {0.18 15.15}}}

    # Taps down to the first-level leaves
    tap0 {layer m3 width 0.2 path {{u0.out e} {y t1_l1_0.b} {y t2_l1_0.b}}
        vias {0 1 2}}
    tap1 {layer m3 width 0.2 path {{u1.out e} {y 14.5} {x t1_l1_0.a 0.235}
        {y t1_l1_0.a} {y t2_l1_0.a}} vias {0 3 4}}
    tap2 {layer m3 width 0.2 path {{u2.out e} {y t1_l1_1.b} {y t2_l1_1.b}}
        vias {0 1 2}}
    tap3 {layer m3 width 0.2 path {{u3.out e} {y 14.5} {x t1_l1_1.a 0.235}
        {y t1_l1_1.a} {y t2_l1_1.a}} vias {0 3 4}}
    tap4 {layer m3 width 0.2 path {{u4.out e} {y t1_l1_2.b} {y t2_l1_2.b}}
        vias {0 1 2}}
    tap5 {layer m3 width 0.2 path {{u5.out e} {y 14.5} {x t1_l1_2.a 0.235}
        {y t1_l1_2.a} {y t2_l1_2.a}} vias {0 3 4}}
    tap6 {layer m3 width 0.2 path {{u6.out e} {y t1_l1_3.b} {y t2_l1_3.b}}
        vias {0 1 2}}
    tap7 {layer m3 width 0.2 path {{u7.out e} {y 14.5} {x t1_l1_3.a 0.235}
        {y t1_l1_3.a} {y t2_l1_3.a}} vias {0 3 4}}

    # Mux t1: jogs from the pins, then the Metal4 tracks
    t1_sel0_l1_0 {layer m3 width 0.2 path {{t1_l1_0.s} {y 11.17}} vias {0}}
    t1_sel0_inv0 {layer m3 width 0.2 path {{t1_inv0.in 0.2} {y 11.17}} vias {0}}
    t1_sel0_l1_1 {layer m3 width 0.2 path {{t1_l1_1.s} {y 11.17}} vias {0}}
    t1_sel0_l1_2 {layer m3 width 0.2 path {{t1_l1_2.s} {y 11.17}} vias {0}}
    t1_sel0_l1_3 {layer m3 width 0.2 path {{t1_l1_3.s} {y 11.17}} vias {0}}
    t1_sel0 {layer m4 width 0.2 path {{0.24 11.17} {x t1_l1_0.s} {x t1_inv0.in 0.2}
        {x t1_l1_1.s} {x t1_l1_2.s} {x t1_l1_3.s}}
        vias {0 1 2 3 4 5}}
    t1_sel0b_l1_0 {layer m3 width 0.2 path {{t1_l1_0.sb 0.4} {y 9.17}} vias {0}}
    t1_sel0b_inv0 {layer m3 width 0.2 path {{t1_inv0.out 0.175} {y 9.17}} vias {0}}
    t1_sel0b_l1_1 {layer m3 width 0.2 path {{t1_l1_1.sb 0.4} {y 9.17}} vias {0}}
    t1_sel0b_l1_2 {layer m3 width 0.2 path {{t1_l1_2.sb 0.4} {y 9.17}} vias {0}}
    t1_sel0b_l1_3 {layer m3 width 0.2 path {{t1_l1_3.sb 0.4} {y 9.17}} vias {0}}
    t1_sel0b {layer m4 width 0.2 path {{strap t1_sel0b_l1_0} {x t1_inv0.out 0.175}
        {x t1_l1_1.sb 0.4} {x t1_l1_2.sb 0.4} {x t1_l1_3.sb 0.4}}
        vias {0 1 2 3 4}}
    t1_sel1_l2_0 {layer m3 width 0.2 path {{t1_l2_0.s} {y 11.72}} vias {0}}
    t1_sel1_inv1 {layer m3 width 0.2 path {{t1_inv1.in 0.2} {y 11.72}} vias {0}}
    t1_sel1_l2_1 {layer m3 width 0.2 path {{t1_l2_1.s} {y 11.72}} vias {0}}
    t1_sel1 {layer m4 width 0.2 path {{0.24 11.72} {x 1.57} {x t1_l2_0.s} {x t1_inv1.in 0.2}
        {x t1_l2_1.s}}
        vias {0 1 2 3 4}}
    t1_sel1b_l2_0 {layer m3 width 0.2 path {{t1_l2_0.sb 0.4} {y 8.67}} vias {0}}
    t1_sel1b_inv1 {layer m3 width 0.2 path {{t1_inv1.out 0.175} {y 8.67}} vias {0}}
    t1_sel1b_l2_1 {layer m3 width 0.2 path {{t1_l2_1.sb 0.4} {y 8.67}} vias {0}}
    t1_sel1b {layer m4 width 0.2 path {{strap t1_sel1b_l2_0} {x t1_inv1.out 0.175}
        {x t1_l2_1.sb 0.4}}
        vias {0 1 2}}
    t1_sel2_l3 {layer m3 width 0.2 path {{t1_l3.s} {y 12.27}} vias {0}}
    t1_sel2_inv2 {layer m3 width 0.2 path {{t1_inv2.in 0.2} {y 12.27}} vias {0}}
    t1_sel2 {layer m4 width 0.2 path {{0.24 12.27} {x t1_l3.s} {x t1_inv2.in 0.2}}
        vias {0 1 2}}
    t1_sel2b_l3 {layer m3 width 0.2 path {{t1_l3.sb 0.4} {y 8.17}} vias {0}}
    t1_sel2b_inv2 {layer m3 width 0.2 path {{t1_inv2.out 0.175} {y 8.17}} vias {0}}
    t1_sel2b {layer m4 width 0.2 path {{strap t1_sel2b_l3} {x t1_inv2.out 0.175}}
        vias {0 1}}
    t1_low1_l2_0 {layer m3 width 0.2 path {{t1_l2_0.a 0.255} {y 10.17}} vias {0}}
    t1_low1_l1_1 {layer m3 width 0.2 path {{t1_l1_1.y 1.58} {y 10.17}} vias {0}}
    t1_low1 {layer m4 width 0.2 path {{strap t1_low1_l2_0} {x t1_l1_1.y 1.58}}
        vias {0 1}}
    t1_high1_l3 {layer m3 width 0.2 path {{t1_l3.a 0.255} {y 9.67}} vias {0}}
    t1_high1_l2_1 {layer m3 width 0.2 path {{t1_l2_1.y 1.57} {y 9.67}} vias {0}}
    t1_high1 {layer m4 width 0.2 path {{strap t1_high1_l3} {x t1_l2_1.y 1.57}}
        vias {0 1}}
    t1_low3_l2_1 {layer m3 width 0.2 path {{t1_l2_1.a 0.255} {y 10.67}} vias {0}}
    t1_low3_l1_3 {layer m3 width 0.2 path {{t1_l1_3.y 1.58} {y 10.67}} vias {0}}
    t1_low3 {layer m4 width 0.2 path {{strap t1_low3_l2_1} {x t1_l1_3.y 1.58}}
        vias {0 1}}

    # Mux t2: jogs from the pins, then the Metal4 tracks
    t2_sel0_l1_0 {layer m3 width 0.2 path {{t2_l1_0.s} {y 3.97}} vias {0}}
    t2_sel0_inv0 {layer m3 width 0.2 path {{t2_inv0.in 0.2} {y 3.97}} vias {0}}
    t2_sel0_l1_1 {layer m3 width 0.2 path {{t2_l1_1.s} {y 3.97}} vias {0}}
    t2_sel0_l1_2 {layer m3 width 0.2 path {{t2_l1_2.s} {y 3.97}} vias {0}}
    t2_sel0_l1_3 {layer m3 width 0.2 path {{t2_l1_3.s} {y 3.97}} vias {0}}
    t2_sel0 {layer m4 width 0.2 path {{0.24 3.97} {x cmp_gt0.s} {x t2_l1_0.s} {x t2_inv0.in 0.2}
        {x t2_l1_1.s} {x t2_l1_2.s} {x t2_l1_3.s}}
        vias {0 1 2 3 4 5 6}}
    t2_sel0b_l1_0 {layer m3 width 0.2 path {{t2_l1_0.sb 0.4} {y 1.97}} vias {0}}
    t2_sel0b_inv0 {layer m3 width 0.2 path {{t2_inv0.out 0.175} {y 1.97}} vias {0}}
    t2_sel0b_l1_1 {layer m3 width 0.2 path {{t2_l1_1.sb 0.4} {y 1.97}} vias {0}}
    t2_sel0b_l1_2 {layer m3 width 0.2 path {{t2_l1_2.sb 0.4} {y 1.97}} vias {0}}
    t2_sel0b_l1_3 {layer m3 width 0.2 path {{t2_l1_3.sb 0.4} {y 1.97}} vias {0}}
    t2_sel0b {layer m4 width 0.2 path {{strap t2_sel0b_l1_0} {x t2_inv0.out 0.175}
        {x t2_l1_1.sb 0.4} {x t2_l1_2.sb 0.4} {x t2_l1_3.sb 0.4}}
        vias {0 1 2 3 4}}
    t2_sel1_l2_0 {layer m3 width 0.2 path {{t2_l2_0.s} {y 4.52}} vias {0}}
    t2_sel1_inv1 {layer m3 width 0.2 path {{t2_inv1.in 0.2} {y 4.52}} vias {0}}
    t2_sel1_l2_1 {layer m3 width 0.2 path {{t2_l2_1.s} {y 4.52}} vias {0}}
    t2_sel1 {layer m4 width 0.2 path {{0.24 4.52} {x 4.5} {x cmp_gt1.a} {x t2_l2_0.s}
        {x t2_inv1.in 0.2} {x t2_l2_1.s}}
        vias {0 1 2 3 4 5}}
    t2_sel1b_l2_0 {layer m3 width 0.2 path {{t2_l2_0.sb 0.4} {y 1.47}} vias {0}}
    t2_sel1b_inv1 {layer m3 width 0.2 path {{t2_inv1.out 0.175} {y 1.47}} vias {0}}
    t2_sel1b_l2_1 {layer m3 width 0.2 path {{t2_l2_1.sb 0.4} {y 1.47}} vias {0}}
    t2_sel1b {layer m4 width 0.2 path {{strap t2_sel1b_l2_0} {x t2_inv1.out 0.175}
        {x t2_l2_1.sb 0.4}}
        vias {0 1 2}}
    t2_sel2_l3 {layer m3 width 0.2 path {{t2_l3.s} {y 5.07}} vias {0}}
    t2_sel2_inv2 {layer m3 width 0.2 path {{t2_inv2.in 0.2} {y 5.07}} vias {0}}
    t2_sel2 {layer m4 width 0.2 path {{0.24 5.07} {x 15.7} {x t2_l3.s} {x t2_inv2.in 0.2}}
        vias {0 1 2 3}}
    t2_sel2b_l3 {layer m3 width 0.2 path {{t2_l3.sb 0.4} {y 0.97}} vias {0}}
    t2_sel2b_inv2 {layer m3 width 0.2 path {{t2_inv2.out 0.175} {y 0.97}} vias {0}}
    t2_sel2b {layer m4 width 0.2 path {{strap t2_sel2b_l3} {x t2_inv2.out 0.175}}
        vias {0 1}}
    t2_low1_l2_0 {layer m3 width 0.2 path {{t2_l2_0.a 0.255} {y 2.97}} vias {0}}
    t2_low1_l1_1 {layer m3 width 0.2 path {{t2_l1_1.y 1.58} {y 2.97}} vias {0}}
    t2_low1 {layer m4 width 0.2 path {{strap t2_low1_l2_0} {x t2_l1_1.y 1.58}}
        vias {0 1}}
    t2_high1_l3 {layer m3 width 0.2 path {{t2_l3.a 0.255} {y 2.47}} vias {0}}
    t2_high1_l2_1 {layer m3 width 0.2 path {{t2_l2_1.y 1.57} {y 2.47}} vias {0}}
    t2_high1 {layer m4 width 0.2 path {{strap t2_high1_l3} {x t2_l2_1.y 1.57}}
        vias {0 1}}
    t2_low3_l2_1 {layer m3 width 0.2 path {{t2_l2_1.a 0.255} {y 3.47}} vias {0}}
    t2_low3_l1_3 {layer m3 width 0.2 path {{t2_l1_3.y 1.58} {y 3.47}} vias {0}}
    t2_low3 {layer m4 width 0.2 path {{strap t2_low3_l2_1} {x t2_l1_3.y 1.58}}
        vias {0 1}}

    # Mux outputs along the gaps between the rings, since the inverters hold
    # Metal3 rail ties, then down to the gate row
    t1_out {layer m3 width 0.2 path {{t1_l3.y e -0.15} {y 7.0} {x and_r1.in} {y and_r1.in}} vias {0 3}}
    t2_out {layer m3 width 0.2 path {{t2_l3.y e -0.15} {y -0.2} {x and_l4.out e -0.8} {y -3.63}} vias {0}}
    t2_link {layer m4 width 0.2 path {{strap t2_out} {x and_r2.in}} vias {0 1}}
    t2_in {layer m3 width 0.2 path {{and_r2.in} {y -3.63}} vias {0}}

    # Gate row: the t2 delay, the selects of the gate leaf and the hold
    spare_up {layer m3 width 0.2 path {{and_r2b.out e -0.1} {y -3.03}} vias {0}}
    spare_link {layer m4 width 0.2 path {{strap spare_up} {x and_dummy.in}} vias {0 1}}
    spare_in {layer m3 width 0.2 path {{and_dummy.in} {y -3.03}} vias {0}}
    delayed_up {layer m3 width 0.2 path {{and_l4.out e -0.1} {y -3.03}} vias {0}}
    delayed_link {layer m4 width 0.2 path {{strap delayed_up} {x and_a.a}} vias {0 1}}
    delayed_in {layer m3 width 0.2 path {{and_a.a} {y -3.03}} vias {0}}
    t1_restored_up {layer m3 width 0.2 path {{and_r1b.out e -0.1} {y -3.63}} vias {0}}
    t1_restored_link {layer m4 width 0.2 path {{strap t1_restored_up} {x and_sb.a}} vias {0 1}}
    t1_restored_in {layer m3 width 0.2 path {{and_sb.a} {y -3.63}} vias {0}}
    gate_s_up {layer m3 width 0.2 path {{and_s.out e -0.1} {y -2.43}} vias {0}}
    gate_s {layer m4 width 0.2 path {{strap gate_s_up} {x and_g.sb} {y and_g.sb}} vias {0} stacks {2}}
    gate_sb_up {layer m3 width 0.2 path {{and_sb.y e -0.3} {y -1.83}} vias {0}}
    gate_sb {layer m4 width 0.2 path {{strap gate_sb_up} {x and_g.s}} vias {0 1}}
    gate_sb_in {layer m3 width 0.2 path {{and_g.s} {y -1.83}} vias {0}}
    gate_and {layer m2 width 0.2 path {{and_o1.in w} {y and_g.y}}}
    gate_restored {layer m2 width 0.2 path {{and_o2.out e -0.2} {y and_hold.b} {x and_hold.b}}}
    gate {layer m2 width 0.2 path {{buf_p1.in w} {y and_hold.y}}}
    gate_up {layer m3 width 0.2 path {{and_hold.y e -0.3} {y -3.63}} vias {0}}
    gate_link {layer m4 width 0.2 path {{strap gate_up} {x buf_d1.in}} vias {0 1}}
    gate_in {layer m3 width 0.2 path {{buf_d1.in} {y -3.63}} vias {0}}

    # Leaf ties: the always-on leaves pass a, and the gate and hold leaves take vss on a
    sb_s_tie {layer m3 width 0.2 path {{and_sb.s} {y and_sb.vdd}} vias {0 1}}
    sb_s_rail {layer m2 width 0.2 path {{strap sb_s_tie} {x and_sb.s 0.5}} vias {0}}
    sb_sb_tie {layer m3 width 0.2 path {{and_sb.sb} {y and_sb.vss}} vias {0 1}}
    sb_sb_rail {layer m2 width 0.2 path {{strap sb_sb_tie} {x and_sb.sb 0.5}} vias {0}}
    sb_b_tie {layer m2 width 0.2 path {{and_sb.b 0.215} {y and_sb.vss}} vias {1}}
    a_s_tie {layer m3 width 0.2 path {{and_a.s} {y and_a.vdd}} vias {0 1}}
    a_s_rail {layer m2 width 0.2 path {{strap a_s_tie} {x and_a.s 0.5}} vias {0}}
    a_sb_tie {layer m3 width 0.2 path {{and_a.sb} {y and_a.vss}} vias {0 1}}
    a_sb_rail {layer m2 width 0.2 path {{strap a_sb_tie} {x and_a.sb 0.5}} vias {0}}
    a_b_tie {layer m2 width 0.2 path {{and_a.b 0.215} {y and_a.vss}} vias {1}}
    g_a_tie {layer m3 width 0.2 path {{and_g.a} {y and_g.vss}} vias {0 1}}
    g_a_rail {layer m2 width 0.2 path {{strap g_a_tie} {x and_g.a 0.5}} vias {0}}
    hold_a_tie {layer m3 width 0.2 path {{and_hold.a} {y and_hold.vss}} vias {0 1}}
    hold_a_rail {layer m2 width 0.2 path {{strap hold_a_tie} {x and_hold.a 0.5}} vias {0}}

    # Select compare: sel1 pins on the t1 tracks, sel2 pins on the t2 tracks,
    # and Metal3 links between the rows onto Metal4 tracks at the pins' height
    t1_sel0b_west {layer m4 width 0.2 path {{strap t1_sel0b_l1_0} {x 1.0}} vias {1}}
    t1_sel1b_west {layer m4 width 0.2 path {{strap t1_sel1b_l2_0} {x cmp_eq1.a}} vias {1}}
    t1_sel2b_west {layer m4 width 0.2 path {{strap t1_sel2b_l3} {x cmp_eq2.a}} vias {1}}
    t2_sel0b_west {layer m4 width 0.2 path {{strap t2_sel0b_l1_0} {x cmp_gt0.sb}} vias {1}}
    t2_sel1b_west {layer m4 width 0.2 path {{strap t2_sel1b_l2_0} {x 7.3}} vias {1}}
    t2_sel2b_west {layer m4 width 0.2 path {{strap t2_sel2b_l3} {x 14.45}} vias {1}}
    eq1_a {layer m3 width 0.2 path {{cmp_eq1.a} {y 8.67}} vias {0}}
    eq1_b {layer m3 width 0.2 path {{1.57 12.5} {y 11.72}} vias {0}}
    eq2_a {layer m3 width 0.2 path {{cmp_eq2.a} {y 8.17}} vias {0}}
    eq2_b {layer m4 width 0.2 path {{10.04 12.27} {y 12.5}} stacks {1}}
    sel2_1_up {layer m3 width 0.2 path {{4.5 4.52} {y 9.68}}}
    eq1_sb {layer m4 width 0.2 path {{4.5 9.68} {x cmp_eq1.sb}} vias {0} stacks {1}}
    t2_sel1b_up {layer m3 width 0.2 path {{7.3 1.47} {y 10.63}}}
    eq1_s {layer m4 width 0.2 path {{7.3 10.63} {x cmp_eq1.s}} vias {0} stacks {1}}
    sel2_2_up {layer m3 width 0.2 path {{15.7 5.07} {y 9.68}}}
    eq2_sb {layer m4 width 0.2 path {{15.7 9.68} {x cmp_eq2.sb}} vias {0} stacks {1}}
    t2_sel2b_up {layer m3 width 0.2 path {{14.45 0.97} {y 10.63}}}
    eq2_s {layer m4 width 0.2 path {{14.45 10.63} {x cmp_eq2.s}} vias {0} stacks {1}}
    gt0_a {layer m3 width 0.2 path {{1.0 9.17} {y 5.62} {x cmp_gt0.a} {y cmp_gt0.a}} vias {3}}
    gt0_b {layer m2 width 0.2 path {{cmp_gt0.b 0.215} {y cmp_gt0.vss}} vias {1}}
    gt0_s {layer m3 width 0.2 path {{cmp_gt0.s} {y 3.97}} vias {0}}
    gt0_sb {layer m3 width 0.2 path {{cmp_gt0.sb} {y 1.97}} vias {0}}
    gt1_a {layer m3 width 0.2 path {{cmp_gt1.a} {y 4.52}} vias {0}}
    gt2_a {layer m4 width 0.2 path {{cmp_gt2.a} {y 5.07}} stacks {0}}
    eq1_down {layer m3 width 0.2 path {{3.6 8.435} {y 2.48}} vias {0}}
    eq1 {layer m4 width 0.2 path {{3.6 2.48} {x cmp_gt1.sb}} vias {0} stacks {1}}
    eq1b_down {layer m3 width 0.2 path {{cmp_eq1_inv.out e -0.1} {y 3.43}} vias {0}}
    eq1b {layer m4 width 0.2 path {{strap eq1b_down} {x cmp_gt1.s}} vias {0} stacks {1}}
    eq2_down {layer m3 width 0.2 path {{13.0 10.1} {y 2.48}} vias {0}}
    eq2 {layer m4 width 0.2 path {{13.0 2.48} {x cmp_gt2.sb}} vias {0} stacks {1}}
    eq2b_down {layer m3 width 0.2 path {{cmp_eq2_inv.out e -0.1} {x 17.2} {y 3.43}} vias {0}}
    eq2b {layer m4 width 0.2 path {{strap eq2b_down} {x cmp_gt2.s}} vias {0} stacks {1}}
    eq1_jog {layer m2 width 0.2 path {{cmp_eq1_inv.in w} {y cmp_eq1.y}}}
    eq2_jog {layer m2 width 0.2 path {{cmp_eq2_inv.in w} {y cmp_eq2.y}}}
    gt2_jog {layer m2 width 0.2 path {{cmp_en1.in w} {y cmp_gt2.y}}}

    # Compare enables down to the hold leaf
    en_down {layer m3 width 0.2 path {{cmp_en2.out e -0.1} {x 19.8} {y -6.03}} vias {0}}
    en {layer m4 width 0.2 path {{strap en_down} {x and_hold.sb}} vias {0 1}}
    en_in {layer m3 width 0.2 path {{and_hold.sb} {y -6.03}} vias {0}}
    enb_down {layer m3 width 0.2 path {{cmp_en1.out e} {y -5.48}} vias {0}}
    enb {layer m4 width 0.2 path {{strap enb_down} {x and_hold.s} {y and_hold.s}} vias {0} stacks {2}}

    # Compare supply across the gaps
    vdd_cmp_eq2 {layer m1 width 0.34 path {{cmp_eq1_inv.vdd e} {cmp_eq2.vdd w}}}
    vdd_cmp_t1 {layer m1 width 0.34 path {{cmp_eq2_inv.vdd e} {t1_l1_0.vdd w}}}
    vdd_cmp_t2 {layer m1 width 0.34 path {{cmp_en2.vdd e} {t2_l1_0.vdd w}}}

    # Gate row supply: vdd down the gap after the first mux inverter, which the
    # gate row follows; rails joined across the gaps
    vdd_gate {layer m2 width 0.2 path {{t2_inv0.vdd e 4.96} {y and_l4.vdd}} vias {0 1}}
    vdd_gate_r2 {layer m1 width 0.34 path {{and_dummy.vdd e} {and_r2.vdd w}}}
    vdd_gate_r1 {layer m1 width 0.34 path {{and_l4.vdd e} {and_r1.vdd w}}}
    vdd_gate_sb {layer m1 width 0.34 path {{and_s.vdd e} {and_sb.vdd w}}}
    vdd_gate_a {layer m1 width 0.34 path {{and_sb.vdd e} {and_a.vdd w}}}
    vdd_gate_d1 {layer m1 width 0.34 path {{buf_p2.vdd e} {buf_d1.vdd w}}}

    # Gate drive below the gate row, placed from the pulse buffer so that it
    # follows the line, across a channel that carries the ladder
    # input west to the cell's input on its west edge. vdd drops on Metal3
    # through the gap before the ladder buffers, whose pins leave no room for
    # Metal2 there, onto the series ladder's rail beside the free end of the
    # cell's upper row.
    ladder_in_down {layer m3 width 0.2 path {{buf_d2.out} {y -7.8}} vias {0}}
    ladder_in {layer m4 width 0.2 path {{strap ladder_in_down} {x gatedrive.pulse_in w -0.6}} vias {0 1}}
    ladder_in_drop {layer m3 width 0.2 path {{strap ladder_in} {y gatedrive.pulse_in}} vias {1}}
    ladder_in_east {layer m2 width 0.2 path {{strap ladder_in_drop} {x gatedrive.pulse_in}}}
    vdd_drive_top {layer m2 width 0.2 path {{buf_p2.vdd e 0.4} {y -1.9}} vias {0}}
    vdd_drive {layer m3 width 0.2 path {{strap vdd_drive_top} {y -15.02}} vias {0 1}}
    vdd_drive_foot {layer m2 width 0.2 path {{strap vdd_drive} {y -14.5}} vias {0}}
    vss_drive {layer m2 width 0.2 path {{0.5 -7.05} {x gatedrive.pulse_in w 1.0} {y -8.55}} vias {1 2}}
}

# Ports in their netlist order
ports {
    din {pin buffer.in edge w}
    trim[2] {at {0.24 34.0} layer m3}
    trim[1] {at {0.24 34.6} layer m3}
    trim[0] {at {0.24 35.2} layer m3}
    sel1[2] {at {0.24 12.27} layer m3}
    sel1[1] {at {0.24 11.72} layer m3}
    sel1[0] {at {0.24 11.17} layer m3}
    sel2[2] {at {0.24 5.07} layer m3}
    sel2[1] {at {0.24 4.52} layer m3}
    sel2[0] {at {0.24 3.97} layer m3}
    rsel[2] {pin gatedrive.rsel[2]}
    rsel[1] {pin gatedrive.rsel[1]}
    rsel[0] {pin gatedrive.rsel[0]}
    rfin {pin gatedrive.rfin}
    pulse {pin buf_p2.out edge e}
    rfout {pin gatedrive.rfout}
    vdd {pin u7.vdd}
    vss {pin u7.vss}
}

# Taps on the junction after each cell, the bias nets, the mux outputs, the
# compare enable, the AND output before the pulse buffers, and the two
# switch gates
nets {
    tap0 {pin u0.out edge e}
    tap1 {pin u1.out edge e}
    tap2 {pin u2.out edge e}
    tap3 {pin u3.out edge e}
    tap4 {pin u4.out edge e}
    tap5 {pin u5.out edge e}
    tap6 {pin u6.out edge e}
    tap7 {pin u7.out edge e}
    vbn {strap vbn}
    vbp {strap vbp_line}
    t1 {pin t1_l3.y edge e}
    t2 {pin t2_l3.y edge e}
    en {strap en}
    and_out {pin and_hold.y edge e}
    gate {pin gatedrive.gate}
    gate_shunt {pin gatedrive.gate_shunt}
}
