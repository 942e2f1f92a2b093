`timescale 1ns/1ps

// every model parameter comes as a plusarg +name=value, and a missing one stops the run
package model_parameters;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s is missing", name);
        return value;
    endfunction

endpackage
