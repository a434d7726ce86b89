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
}
