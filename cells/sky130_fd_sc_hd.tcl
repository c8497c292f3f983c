# Loop nets were labelled by reading each extracted netlist (a storage loop is the pair of nets
# joined by its forward inverter and its clocked feedback).

whetau::cells::define sky130_fd_sc_hd__dfxtp_2 {
    ports {CLK D VGND VNB VPB VPWR Q}
    supplies {VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    ff {state {IQ IQ_N} clocked_on CLK next_state D}
    pins {
        CLK {direction input clock true}
        D {direction input}
        Q {direction output function IQ}
    }
    output Q
    constraints {
        {pin D related CLK types {setup_rising hold_rising} kind change side {}}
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
