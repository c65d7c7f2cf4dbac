/* test input: a register whose D has a setup but no hold */
library (register_case) {
    cell ("dp_tspcdff_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.02, 0.6, 1.6");
                    values ("0.3, 0.2, 0.1", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
                }
            }
        }
    }
}
