library ("netcorr_test") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    /* no area or timing: yosys 0.69 and its abc map without them */
    cell ("testbuf") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "A";
        }
    }
    cell ("testinv") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
    cell ("testnand2") {
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
        }
    }
    cell ("testdfrtp") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
        }
        pin ("RESET_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
    cell ("testdlxtp") {
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : input;
        }
        pin ("GATE") {
            direction : input;
            clock : true;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
    cell ("testdlclkp") {
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
        pin ("M0") {
            direction : internal;
            internal_node : "M0";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            clock_gate_clock_pin : true;
        }
        pin ("GATE") {
            direction : input;
            clock_gate_enable_pin : true;
        }
        pin ("GCLK") {
            direction : output;
            clock_gate_out_pin : true;
            state_function : "(CLK*M0)";
        }
    }
}
