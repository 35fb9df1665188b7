`timescale 1ns/1ps

module ashkip_model (
    input  real        vin,
    input  logic       trk,
    input  logic       hold,
    input  logic       cmp_clk,
    input  logic [9:0] code,
    output logic       cmp
);

    localparam int parameter_count = 28;

    string names [parameter_count] = '{
        "reference_v",
        "weight_p8", "weight_p7", "weight_p6", "weight_p5", "weight_p4",
        "weight_p3", "weight_p2", "weight_p1", "weight_p0", "weight_pl",
        "weight_n8", "weight_n7", "weight_n6", "weight_n5", "weight_n4",
        "weight_n3", "weight_n2", "weight_n1", "weight_n0", "weight_nl",
        "attenuation",
        "tracking_time_constant_s",
        "ktc_noise_v_rms",
        "settling_residue",
        "comparator_offset_v",
        "comparator_noise_v_rms",
        "comparator_decision_time_s"
    };
    real values [parameter_count];
    bit  found [parameter_count];

    // parameters
    real reference_v;
    real weight_p [10];
    real weight_n [10];
    real attenuation;
    real tracking_time_constant_s;
    real ktc_noise_v_rms;
    real settling_residue;
    real comparator_offset_v;
    real comparator_noise_v_rms;
    real comparator_decision_time_s;
    int  seed;

    // state
    real     total_p;
    real     total_n;
    real     bottom;
    real     held;
    real     sampled;
    real     target;
    real     previous_target;
    realtime updated_at;
    realtime changed_at;
    realtime evaluation_half = 0.0;
    realtime evaluated_at;
    int      evaluation = 0;
    int      late_decisions = 0;
    int      decisions = 0;
    int      trace = 0;

    function automatic string trimmed(input string text);
        int first;
        int last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\n" || text[last] == "\r"))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    function automatic int index_of(input string name);
        for (int i = 0; i < parameter_count; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    equals;
        int    index;
        int    count;
        string line;
        string name;
        string text;
        string rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ashkip_model: cannot open parameter file %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            line = trimmed(line);
            if (line.len() == 0)
                continue;

            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=" && equals < 0)
                    equals = i;
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "ashkip_model: %s line %0d is not 'name = value': %s", path, line_number, line);
            name = trimmed(line.substr(0, equals - 1));
            text = trimmed(line.substr(equals + 1, line.len() - 1));
            index = index_of(name);
            if (index < 0)
                $fatal(1, "ashkip_model: %s line %0d names an unknown parameter %s", path, line_number, name);
            if (found[index])
                $fatal(1, "ashkip_model: %s line %0d sets %s a second time", path, line_number, name);

            // a number followed by anything else is a garbled value
            rest = "";
            count = $sscanf(text, "%f%s", value, rest);
            if (count != 1 || !numeric(text))
                $fatal(1, "ashkip_model: %s line %0d has no number for %s: %s", path, line_number, name, text);
            values[index] = value;
            found[index] = 1'b1;
        end
        $fclose(file);
    endtask

    function automatic bit numeric(input string text);
        byte character;
        bit  digits;
        digits = 1'b0;
        for (int i = 0; i < text.len(); i++) begin
            character = text[i];
            if (character >= "0" && character <= "9")
                digits = 1'b1;
            else if (!(character == "+" || character == "-" || character == "." ||
                       character == "e" || character == "E"))
                return 1'b0;
        end
        return digits;
    endfunction

    function automatic real setting(input string name);
        int index;
        index = index_of(name);
        if (index < 0 || !found[index])
            $fatal(1, "ashkip_model: parameter %s missing", name);
        return values[index];
    endfunction

    task automatic require(input bit condition, input string name, input string range);
        if (!condition)
            $fatal(1, "ashkip_model: %s = %g is outside its range (%s)", name, setting(name), range);
    endtask

    // gaussian draw, Box-Muller on the seeded generator
    function automatic real gaussian();
        real first;
        real second;
        first = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        second = $unsigned($random(seed)) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // differential DAC voltage at the input, VDAC_P - VDAC_N
    function automatic real dac(input logic [9:0] value);
        real sum_p;
        real sum_n;
        sum_p = 0.0;
        sum_n = weight_n[9];
        for (int k = 0; k < 9; k++) begin
            if (value[k + 1])
                sum_p += weight_p[k];
            else
                sum_n += weight_n[k];
        end
        if (value[0])
            sum_p += weight_p[9];
        return reference_v * (sum_p / total_p - sum_n / total_n);
    endfunction

    // setup
    initial begin
        string path;
        string suffix;

        cmp = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "ashkip_model: no +params=PATH given");
        read_parameters(path);
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;

        // optional record of every sample and trial, for the comparison with the transistors
        if ($value$plusargs("trials=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0)
                $fatal(1, "ashkip_model: cannot write %s", path);
        end

        reference_v = setting("reference_v");
        require(reference_v > 0.0, "reference_v", "above 0");
        total_p = 0.0;
        total_n = 0.0;
        for (int k = 0; k < 10; k++) begin
            if (k == 9)
                suffix = "l";
            else
                suffix = $sformatf("%0d", k);
            weight_p[k] = setting({"weight_p", suffix});
            weight_n[k] = setting({"weight_n", suffix});
            require(weight_p[k] >= 0.0, {"weight_p", suffix}, "0 or more");
            require(weight_n[k] >= 0.0, {"weight_n", suffix}, "0 or more");
            total_p += weight_p[k];
            total_n += weight_n[k];
        end
        if (total_p <= 0.0 || total_n <= 0.0)
            $fatal(1, "ashkip_model: an array has no capacitance");

        attenuation = setting("attenuation");
        require(attenuation > 0.0 && attenuation <= 1.0, "attenuation", "above 0, at most 1");
        tracking_time_constant_s = setting("tracking_time_constant_s");
        require(tracking_time_constant_s >= 0.0, "tracking_time_constant_s", "0 or more");
        ktc_noise_v_rms = setting("ktc_noise_v_rms");
        require(ktc_noise_v_rms >= 0.0, "ktc_noise_v_rms", "0 or more");
        settling_residue = setting("settling_residue");
        require(settling_residue >= -1.0 && settling_residue <= 1.0, "settling_residue", "-1 to 1, negative for an overshoot");
        comparator_offset_v = setting("comparator_offset_v");
        comparator_noise_v_rms = setting("comparator_noise_v_rms");
        require(comparator_noise_v_rms >= 0.0, "comparator_noise_v_rms", "0 or more");
        comparator_decision_time_s = setting("comparator_decision_time_s");
        require(comparator_decision_time_s >= 0.0, "comparator_decision_time_s", "0 or more");

        bottom = 0.0;
        sampled = 0.0;
        target = 0.0;
        previous_target = 0.0;
        changed_at = 0.0;
        updated_at = 0.0;
    end

    // sampling switch, first order through the source and switch resistance
    // The input is held between its updates, so the bench must step it while trk is high.
    task automatic follow_input();
        real elapsed;
        elapsed = ($realtime - updated_at) * 1e-9;
        if (tracking_time_constant_s == 0.0)
            bottom = held;
        else
            bottom = held + (bottom - held) * $exp(-elapsed / tracking_time_constant_s);
        held = vin;
        if (tracking_time_constant_s == 0.0)
            bottom = held;
        updated_at = $realtime;
    endtask

    always @(posedge trk) begin
        bottom = dac(code);
        held = vin;
        updated_at = $realtime;
    end

    always @(vin)
        if (trk === 1'b1)
            follow_input();

    // sample with the kT/C noise of both halves
    always @(negedge trk) begin
        follow_input();
        sampled = bottom + ktc_noise_v_rms * gaussian();
        move_top(0.0);
        if (trace != 0) begin
            $fdisplay(trace, "sample %0.3f %.9e", $realtime, sampled);
            $fflush(trace);
        end
    end

    // top plates, a fraction of the last step still unsettled
    task automatic move_top(input real value);
        previous_target = target;
        target = value;
        changed_at = $realtime;
    endtask

    always @(code or hold)
        if (hold === 1'b1)
            move_top(attenuation * (sampled - dac(code)));
        else if (trk !== 1'b1)
            move_top(0.0);

    // comparator; a decision later than the evaluation half is lost and the latch keeps its state
    always @(posedge cmp_clk) begin
        real top;
        real step;
        real noise;
        real input_level;
        bit  decision;
        int  this_evaluation;

        top = target;
        step = 0.0;
        if (evaluation_half == 0.0 || $realtime - changed_at <= 1.01 * evaluation_half)
            step = previous_target - target;
        top += settling_residue * step;
        noise = comparator_noise_v_rms * gaussian();
        input_level = top - comparator_offset_v + noise;
        decision = input_level >= 0.0;
        if (trace != 0) begin
            $fdisplay(trace, "trial %0.3f %.9e %.9e %.9e %0d", $realtime, top, noise, step, decision);
            $fflush(trace);
        end
        evaluation++;
        decisions++;
        this_evaluation = evaluation;
        evaluated_at = $realtime;
        if (comparator_decision_time_s == 0.0)
            cmp = decision;
        else begin
            #(comparator_decision_time_s * 1e9);
            if (cmp_clk === 1'b1 && evaluation == this_evaluation)
                cmp = decision;
            else
                late_decisions++;
        end
    end

    always @(negedge cmp_clk) begin
        evaluation++;
        evaluation_half = $realtime - evaluated_at;
    end

endmodule
