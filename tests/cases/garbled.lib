/* parser case: the attribute on line 6 has no value */
library ("garbled") {
    delay_model : "table_lookup";
    cell ("inv") {
        area : 3.7536;
        pin ("A") { direction : ; }
    }
}
