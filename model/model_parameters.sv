// Strict reading of the model parameter file and of the numeric plusargs

`timescale 1ns / 1ps

package model_parameters;

    localparam int COUNT = 47;

    localparam string NAMES [COUNT] = '{
        "termination_ohm",
        "r1_ohm", "c1_f", "rz1_ohm",
        "r2_ohm", "c2_f", "rz2_ohm",
        "cp1_f", "cp2_f",
        "amp1_gain", "amp1_gbw_hz", "amp1_zero_hz", "amp1_pole2_hz", "amp1_pole3_hz",
        "amp2_gain", "amp2_gbw_hz", "amp2_zero_hz", "amp2_pole2_hz", "amp2_pole3_hz",
        "threshold0_v", "threshold1_v", "threshold2_v", "threshold3_v",
        "threshold4_v", "threshold5_v", "threshold6_v", "threshold7_v",
        "unit0_a", "unit1_a", "unit2_a", "unit3_a",
        "unit4_a", "unit5_a", "unit6_a", "unit7_a",
        "noise_v_rthz",
        "flicker0_v_rthz", "flicker0_hz", "flicker1_v_rthz", "flicker1_hz",
        "flicker2_v_rthz", "flicker2_hz", "flicker3_v_rthz", "flicker3_hz",
        "flicker4_v_rthz", "flicker4_hz",
        "delay_clocks"
    };

    localparam int FLICKER_SECTIONS = 5;

    typedef struct {
        real termination_ohm;
        real r1_ohm;
        real c1_f;
        real rz1_ohm;
        real r2_ohm;
        real c2_f;
        real rz2_ohm;
        real cp1_f;
        real cp2_f;
        real amp1_gain;
        real amp1_gbw_hz;
        real amp1_zero_hz;
        real amp1_pole2_hz;
        real amp1_pole3_hz;
        real amp2_gain;
        real amp2_gbw_hz;
        real amp2_zero_hz;
        real amp2_pole2_hz;
        real amp2_pole3_hz;
        real threshold_v [8];
        real unit_a [8];
        real noise_v_rthz;
        real flicker_v_rthz [5];
        real flicker_hz [5];
        real delay_clocks;
    } parameter_set_t;

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_blank(byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_blank(text[first]))
            first++;
        while (last >= first && is_blank(text[last]))
            last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    // sign, digits, point, exponent
    function automatic bit is_number(string text);
        int position = 0;
        int mantissa_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            mantissa_digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                mantissa_digits++;
            end
        end
        if (mantissa_digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            int exponent_digits = 0;
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_finite(real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real to_real(string what, string text);
        real value;
        if (!is_number(text))
            $fatal(1, "model: %s: '%s' is not a number", what, text);
        value = text.atoreal();
        if (!is_finite(value))
            $fatal(1, "model: %s: '%s' is not finite", what, text);
        return value;
    endfunction

    function automatic bit is_name_character(byte character);
        return (character >= "a" && character <= "z") || is_digit(character) || character == "_";
    endfunction

    // false for an unknown name
    function automatic bit store(ref parameter_set_t set, input string name, input real value);
        case (name)
            "termination_ohm": set.termination_ohm = value;
            "r1_ohm":          set.r1_ohm = value;
            "c1_f":            set.c1_f = value;
            "rz1_ohm":         set.rz1_ohm = value;
            "r2_ohm":          set.r2_ohm = value;
            "c2_f":            set.c2_f = value;
            "rz2_ohm":         set.rz2_ohm = value;
            "cp1_f":           set.cp1_f = value;
            "cp2_f":           set.cp2_f = value;
            "amp1_gain":       set.amp1_gain = value;
            "amp1_gbw_hz":     set.amp1_gbw_hz = value;
            "amp1_zero_hz":    set.amp1_zero_hz = value;
            "amp1_pole2_hz":   set.amp1_pole2_hz = value;
            "amp1_pole3_hz":   set.amp1_pole3_hz = value;
            "amp2_gain":       set.amp2_gain = value;
            "amp2_gbw_hz":     set.amp2_gbw_hz = value;
            "amp2_zero_hz":    set.amp2_zero_hz = value;
            "amp2_pole2_hz":   set.amp2_pole2_hz = value;
            "amp2_pole3_hz":   set.amp2_pole3_hz = value;
            "threshold0_v":    set.threshold_v[0] = value;
            "threshold1_v":    set.threshold_v[1] = value;
            "threshold2_v":    set.threshold_v[2] = value;
            "threshold3_v":    set.threshold_v[3] = value;
            "threshold4_v":    set.threshold_v[4] = value;
            "threshold5_v":    set.threshold_v[5] = value;
            "threshold6_v":    set.threshold_v[6] = value;
            "threshold7_v":    set.threshold_v[7] = value;
            "unit0_a":         set.unit_a[0] = value;
            "unit1_a":         set.unit_a[1] = value;
            "unit2_a":         set.unit_a[2] = value;
            "unit3_a":         set.unit_a[3] = value;
            "unit4_a":         set.unit_a[4] = value;
            "unit5_a":         set.unit_a[5] = value;
            "unit6_a":         set.unit_a[6] = value;
            "unit7_a":         set.unit_a[7] = value;
            "noise_v_rthz":    set.noise_v_rthz = value;
            "flicker0_v_rthz": set.flicker_v_rthz[0] = value;
            "flicker1_v_rthz": set.flicker_v_rthz[1] = value;
            "flicker2_v_rthz": set.flicker_v_rthz[2] = value;
            "flicker3_v_rthz": set.flicker_v_rthz[3] = value;
            "flicker4_v_rthz": set.flicker_v_rthz[4] = value;
            "flicker0_hz":     set.flicker_hz[0] = value;
            "flicker1_hz":     set.flicker_hz[1] = value;
            "flicker2_hz":     set.flicker_hz[2] = value;
            "flicker3_hz":     set.flicker_hz[3] = value;
            "flicker4_hz":     set.flicker_hz[4] = value;
            "delay_clocks":    set.delay_clocks = value;
            default:           return 1'b0;
        endcase
        return 1'b1;
    endfunction

    // every name once as name = value, # comment lines
    function automatic void read_file(input string path, ref parameter_set_t set);
        int file;
        int line_number = 0;
        string line;
        int seen [string];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open the parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            int equals = -1;
            string name;
            string text;
            line_number++;
            line = trim(line);
            if (line.len() == 0 || line[0] == "#")
                continue;
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "=") begin
                    equals = position;
                    break;
                end
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "model: %s line %0d is not 'name = value': %s", path, line_number, line);
            name = trim(line.substr(0, equals - 1));
            text = trim(line.substr(equals + 1, line.len() - 1));
            if (name.len() == 0)
                $fatal(1, "model: %s line %0d has no name", path, line_number);
            for (int position = 0; position < name.len(); position++)
                if (!is_name_character(name[position]))
                    $fatal(1, "model: %s line %0d: '%s' is not a parameter name", path, line_number, name);
            if (seen.exists(name))
                $fatal(1, "model: %s line %0d: %s is given twice", path, line_number, name);
            if (!store(set, name, to_real($sformatf("%s line %0d, %s", path, line_number, name), text)))
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, name);
            seen[name] = line_number;
        end
        $fclose(file);
        foreach (NAMES[index])
            if (!seen.exists(NAMES[index]))
                $fatal(1, "model: %s has no %s", path, NAMES[index]);
    endfunction

    function automatic void require_positive(string name, real value);
        if (!(value > 0.0))
            $fatal(1, "model: %s must be positive, got %g", name, value);
    endfunction

    function automatic void check(parameter_set_t set);
        require_positive("termination_ohm", set.termination_ohm);
        require_positive("r1_ohm", set.r1_ohm);
        require_positive("c1_f", set.c1_f);
        require_positive("rz1_ohm", set.rz1_ohm);
        require_positive("r2_ohm", set.r2_ohm);
        require_positive("c2_f", set.c2_f);
        require_positive("rz2_ohm", set.rz2_ohm);
        require_positive("cp1_f", set.cp1_f);
        require_positive("cp2_f", set.cp2_f);
        require_positive("amp1_gain", set.amp1_gain);
        require_positive("amp1_gbw_hz", set.amp1_gbw_hz);
        require_positive("amp1_zero_hz", set.amp1_zero_hz);
        require_positive("amp1_pole2_hz", set.amp1_pole2_hz);
        require_positive("amp1_pole3_hz", set.amp1_pole3_hz);
        require_positive("amp2_gain", set.amp2_gain);
        require_positive("amp2_gbw_hz", set.amp2_gbw_hz);
        require_positive("amp2_zero_hz", set.amp2_zero_hz);
        require_positive("amp2_pole2_hz", set.amp2_pole2_hz);
        require_positive("amp2_pole3_hz", set.amp2_pole3_hz);
        for (int k = 0; k < 8; k++)
            require_positive($sformatf("unit%0d_a", k), set.unit_a[k]);
        for (int k = 1; k < 8; k++)
            if (!(set.threshold_v[k] > set.threshold_v[k - 1]))
                $fatal(1, "model: thresholds must ascend, threshold%0d_v = %g after %g", k,
                       set.threshold_v[k], set.threshold_v[k - 1]);
        if (set.noise_v_rthz < 0.0)
            $fatal(1, "model: noise_v_rthz must not be negative, got %g", set.noise_v_rthz);
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            if (set.flicker_v_rthz[k] < 0.0)
                $fatal(1, "model: flicker%0d_v_rthz must not be negative, got %g", k, set.flicker_v_rthz[k]);
            require_positive($sformatf("flicker%0d_hz", k), set.flicker_hz[k]);
        end
        if (!(set.delay_clocks > 0.0 && set.delay_clocks < 1.0))
            $fatal(1, "model: delay_clocks must lie between 0 and 1, got %g", set.delay_clocks);
    endfunction

    function automatic string plusarg_text(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model: +%s= is missing", name);
        return trim(text);
    endfunction

    function automatic real plusarg_real(string name);
        return to_real({"+", name}, plusarg_text(name));
    endfunction

    function automatic longint plusarg_count(string name, longint minimum, longint maximum);
        string text = plusarg_text(name);
        longint value = 0;
        if (text.len() == 0 || text.len() > 18)
            $fatal(1, "model: +%s=%s is not a whole number", name, text);
        for (int position = 0; position < text.len(); position++) begin
            if (!is_digit(text[position]))
                $fatal(1, "model: +%s=%s is not a whole number", name, text);
            value = value * 10 + longint'(text[position]) - 48;
        end
        if (value < minimum || value > maximum)
            $fatal(1, "model: +%s=%0d is outside %0d to %0d", name, value, minimum, maximum);
        return value;
    endfunction

endpackage
