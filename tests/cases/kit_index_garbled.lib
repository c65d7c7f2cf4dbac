library ("nokit_tt") {
    cell ("sky130_fd_sc_hd__nor4_1") {
        pin ("A") {
            max_transition : 1.5;
        }
        pin ("Y") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 1.5");
                    index_2("0.0005, 0.00x1, 0.002, 0.004, 0.009, 0.018, 0.037");
                    values("1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("1");
                }
            }
        }
    }
}
