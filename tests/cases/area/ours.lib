/* the areas of our cells as lib/thorn_tick__tt_025C_1v80.lib gives them, for the Liberty limit */
library (area_cases) {
    cell ("dco_inv_1") {
        area : 3.7536;
    }
    cell ("dco_nand2b_1") {
        area : 5.0048;
    }
    cell ("dco_tinv_1") {
        area : 6.2560;
    }
    cell ("tdc_buf_1") {
        area : 3.7536;
    }
    cell ("tdc_dff_1") {
        area : 16.2656;
    }
}
