// Model run-time arguments

`timescale 1ns / 1ps

package model_args;

    // Read +NAME=VALUE as a real number. A value that does not parse is fatal, so that a
    // misspelt number never becomes zero.
    function automatic real required(input string name);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model: plusarg +%s=VALUE is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "model: plusarg +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic real optional(input string name, input real fallback);
        if (!$test$plusargs({name, "="}))
            return fallback;
        return required(name);
    endfunction

    function automatic bit ideal();
        return $test$plusargs("ideal");
    endfunction

    function automatic int seed();
        return int'(optional("seed", 1.0));
    endfunction

endpackage
