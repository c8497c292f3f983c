# Loop nets were labelled by reading each extracted netlist against the kit's CDL names and
# checked in a short ngspice run that stored 0 and 1. Each pair lists the node driven by the
# clocked input first and the forward inverter's output second. The dfrtp_4 slave's second net
# is a NAND with RESET_B, an inverter while RESET_B is high, and the edfxtp_1 slave is fed by a
# clocked inverter, so the level of the first net for a stored 1 is not the same in every cell.

# Functions and groups are in Liberty syntax. The arc kinds say what the output must do when the
# constrained pin moves at a safe offset: change (capture the new value, or pulse) or still (stay
# where it is). Each side state is a set of fixed levels on the other inputs. A sibling is a cell
# whose same arc starts the searches where it was searched in the same run. Its margin, where
# given, lets the first point of a table start from the sibling's value, which holds for dfrtp_4
# within 25 ps at tt. The scan and enable flops lie 40 to 200 ps from dfxtp_2, so only the
# sibling's steps are used for their setup tables, and their hold tables follow their own setup.
# ready is the time from the last storing edge to the first edge of an arc where a cell needs
# more than the default 0.68 ns: the scan and enable flops' hold boundaries settle more slowly
# (doc/timeline.md).

# FLOPS
whetau::cells::define sky130_fd_sc_hd__dfxtp_2 {
    ports {CLK D VGND VNB VPB VPWR Q}
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    group {ff {IQ IQ_N} clocked_on CLK next_state D}
    pins {
        CLK {direction input clock true}
        D {direction input}
        Q {direction output function IQ}
    }
    output Q
    constraints {
        {pin D related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall change} hold_rising {rise change fall change}} sides {{}}}
    }
    delays {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate}
    }
    capacitance {CLK {D 0} D {CLK 0}}
    loops {
        master {a_466_413# a_634_159#}
        slave {a_891_413# a_1059_315#}
    }
}

whetau::cells::define sky130_fd_sc_hd__dfrtp_4 {
    ports {CLK D RESET_B VGND VNB VPB VPWR Q}
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    group {ff {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}
    pins {
        CLK {direction input clock true}
        D {direction input}
        RESET_B {direction input}
        Q {direction output function IQ}
    }
    output Q
    constraints {
        {pin D related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall change} hold_rising {rise change fall change}} sides {{RESET_B 1}}
            sibling {cell dfxtp_2 margin 30e-12}}
    }
    delays {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate sides {{RESET_B 1}}}
        {pin Q related RESET_B timing_type clear timing_sense positive_unate sides {{CLK 0} {CLK 1}}}
    }
    capacitance {CLK {D 0 RESET_B 1} D {CLK 0 RESET_B 1} RESET_B {CLK 0 D 0}}
    loops {
        master {a_543_47# a_761_289#}
        slave {a_1108_47# a_1283_21#}
    }
}

whetau::cells::define sky130_fd_sc_hd__sdfxtp_1 {
    ports {CLK D SCD SCE VGND VNB VPB VPWR Q}
    ready 2.18e-9
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    group {ff {IQ IQ_N} clocked_on CLK next_state {(D&!SCE) | (SCD&SCE)}}
    test_cell {
        group {ff {IQ IQ_N} clocked_on CLK next_state D}
        signal_type {SCD test_scan_in SCE test_scan_enable Q test_scan_out}
    }
    pins {
        CLK {direction input clock true}
        D {direction input nextstate_type data}
        SCD {direction input nextstate_type scan_in}
        SCE {direction input nextstate_type scan_enable}
        Q {direction output function IQ}
    }
    output Q
    constraints {
        {pin D related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall change} hold_rising {rise change fall change}} sides {{SCE 0 SCD 0}}
            sibling {cell dfxtp_2}}
        {pin SCD related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall change} hold_rising {rise change fall change}} sides {{SCE 1 D 0} {SCE 1 D 1}}}
        {pin SCE related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall change} hold_rising {rise change fall change}}
            sides {{D 0 SCD 1} {D 1 SCD 0}}}
    }
    delays {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate sides {{SCE 0 SCD 0} {SCE 1 D 0}}}
    }
    capacitance {CLK {D 0 SCD 0 SCE 0} D {CLK 0 SCD 0 SCE 0} SCD {CLK 0 D 0 SCE 1} SCE {CLK 0 D 0 SCD 1}}
    loops {
        master {a_933_413# a_1092_183#}
        slave {a_1349_413# a_1520_315#}
    }
}

# DE low holds Q, so a DE edge shows at Q only while D differs from Q.
whetau::cells::define sky130_fd_sc_hd__edfxtp_1 {
    ports {CLK D DE VGND VNB VPB VPWR Q}
    ready 2.18e-9
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    group {ff {IQ IQ_N} clocked_on CLK next_state {(D&DE) | (IQ&!DE)}}
    pins {
        CLK {direction input clock true}
        D {direction input}
        DE {direction input}
        Q {direction output function IQ}
    }
    output Q
    constraints {
        {pin D related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall change} hold_rising {rise change fall change}} sides {{DE 1}}
            sibling {cell dfxtp_2}}
        {pin DE related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall still} hold_rising {rise still fall change}} sides {{D 0} {D 1}}}
    }
    delays {
        {pin Q related CLK timing_type rising_edge timing_sense non_unate sides {{DE 1}}}
    }
    capacitance {CLK {D 0 DE 0} D {CLK 0 DE 1} DE {CLK 0 D 0}}
    loops {
        master {a_986_413# a_1150_159#}
        slave {a_1591_413# a_791_264#}
    }
}

# LATCH AND CLOCK GATE
# The latch is open while GATE is high and closes on its falling edge.
whetau::cells::define sky130_fd_sc_hd__dlxtp_1 {
    ports {D GATE VGND VNB VPB VPWR Q}
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    group {latch {IQ IQ_N} enable GATE data_in D}
    pins {
        D {direction input}
        GATE {direction input clock true}
        Q {direction output function IQ}
    }
    output Q
    constraints {
        {pin D related GATE types {setup_falling hold_falling}
            kinds {setup_falling {rise change fall change} hold_falling {rise still fall still}} sides {{}}}
    }
    delays {
        {pin Q related GATE timing_type rising_edge timing_sense non_unate}
        {pin Q related D timing_type combinational timing_sense positive_unate sides {{GATE 1}}}
    }
    capacitance {D {GATE 0} GATE {D 0}}
    loops {
        latch {a_560_47# a_713_21#}
    }
}

# The enable latch is open while CLK is low, and GCLK follows CLK while the latched enable is high.
whetau::cells::define sky130_fd_sc_hd__dlclkp_2 {
    ports {CLK GATE VGND VNB VPB VPWR GCLK}
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    attributes {clock_gating_integrated_cell latch_posedge}
    group {statetable {{CLK GATE} M0} table {L L : - : L, L H : - : H, H - : - : N}}
    pins {
        CLK {direction input clock true clock_gate_clock_pin true}
        GATE {direction input clock_gate_enable_pin true}
        GCLK {direction output clock_gate_out_pin true state_function (CLK*M0)}
        M0 {direction internal internal_node M0}
    }
    output GCLK
    constraints {
        {pin GATE related CLK types {setup_rising hold_rising}
            kinds {setup_rising {rise change fall still} hold_rising {rise still fall change}} sides {{}}}
    }
    delays {
        {pin GCLK related CLK timing_type combinational timing_sense positive_unate sides {{GATE 1}}}
    }
    capacitance {CLK {GATE 0} GATE {CLK 1}}
    loops {
        enable {a_477_413# a_643_307#}
    }
}
