// Real-number model of one Tyrlux channel, driven by the conversion control.
//
// We keep the integrator as one real number, the differential charge at the
// summing nodes in fC. Each excitation period of a frame adds the light that the
// taps steer (split at the boundary, scaled by the front end's share and late by
// its delay) plus the fixed charge a period. A run-down takes one LSB of charge a
// clock cycle, and the comparator compares the output voltage, charge over the
// feedback capacitance reduced by the OTA's finite gain, with its residual offset.
// Parameters come from the block benches at one corner, read by load().

`timescale 1ns / 1ps

module tyrlux_channel (
    input  logic clk,
    input  logic pwr_dn,
    input  logic az,
    input  logic win,
    input  logic eq,
    input  logic diff,
    input  logic rd_en,
    input  logic rd_diff,
    input  logic cmfb_en,
    input  logic cmp_en,
    input  logic excite,
    output logic cmp
);

    // light of the coming conversion, set by the bench
    real tau_ns = 3.0;
    real charge_fc = 20.0;
    real rundown_scale = 1.0;

    // bench pulse: Gaussian instrument response convolved with one exponential
    localparam real PEAK_NS = 7.5;
    localparam real FWHM_NS = 5.0;
    localparam real WINDOW_NS = 40.0;
    localparam real CYCLE_NS = 10.0;
    localparam int PERIODS = 40;

    // block parameters
    real cf_ff, csum_ff, ota_gain_db, ota_offset_mv;
    real share_total, share_diff, delay_ns, fixed_total_fc, fixed_diff_fc;
    real rundown_total_na, rundown_total_n_na, rundown_diff_na, rundown_diff_n_na;
    real rundown_switch_fc, comparator_offset_mv, comparator_delay_ns;
    bit loaded = 0;

    localparam int PARAMETER_COUNT = 17;
    string names [PARAMETER_COUNT] = '{
        "cf_ff", "csum_ff", "ota_gain_db", "ota_offset_mv",
        "share_total", "share_diff", "delay_ns", "fixed_total_fc", "fixed_diff_fc",
        "rundown_total_na", "rundown_total_n_na", "rundown_diff_na", "rundown_diff_n_na",
        "rundown_switch_fc", "comparator_offset_mv", "comparator_delay_ns", "end"};

    function automatic bit number(input string token);
        byte c;
        if (token.len() == 0) return 0;
        for (int i = 0; i < token.len(); i++) begin
            c = token[i];
            if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
                return 0;
        end
        return 1;
    endfunction

    // Every name must appear exactly once, in order, as "name value", with "end 0"
    // last, so a cut or garbled file stops the run instead of leaving a zero.
    task automatic load(input string path);
        int fd, fields;
        string name, line, token, extra;
        real value;
        real values [PARAMETER_COUNT];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
        for (int i = 0; i < PARAMETER_COUNT; i++) begin
            do begin
                if ($feof(fd) || $fgets(line, fd) == 0)
                    $fatal(1, "model parameters: %s ends before %s", path, names[i]);
            end while (line.len() < 2 || line.substr(0, 0) == "#");
            fields = $sscanf(line, "%s %s %s", name, token, extra);
            if (fields != 2 || name != names[i])
                $fatal(1, "model parameters: expected %s in %s, read: %s", names[i], path, line);
            if (!number(token) || $sscanf(token, "%f", value) != 1)
                $fatal(1, "model parameters: %s is not a number in %s", name, path);
            values[i] = value;
        end
        $fclose(fd);
        cf_ff = values[0];
        csum_ff = values[1];
        ota_gain_db = values[2];
        ota_offset_mv = values[3];
        share_total = values[4];
        share_diff = values[5];
        delay_ns = values[6];
        fixed_total_fc = values[7];
        fixed_diff_fc = values[8];
        rundown_total_na = values[9];
        rundown_total_n_na = values[10];
        rundown_diff_na = values[11];
        rundown_diff_n_na = values[12];
        rundown_switch_fc = values[13];
        comparator_offset_mv = values[14];
        comparator_delay_ns = values[15];
        if (cf_ff <= 0 || share_total <= 0 || share_diff <= 0 || rundown_total_na <= 0 ||
            rundown_total_n_na <= 0 || rundown_diff_na <= 0 || rundown_diff_n_na <= 0 || ota_gain_db <= 0)
            $fatal(1, "model parameters: a gain, share or current in %s is not positive", path);
        loaded = 1;
    endtask

    // standard normal distribution (Abramowitz and Stegun 7.1.26, error below 1.5e-7)
    function automatic real normal_cdf(input real x);
        real z, t, erfc_value;
        z = (x < 0 ? -x : x) / $sqrt(2.0);
        t = 1.0 / (1.0 + 0.3275911 * z);
        erfc_value = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 +
                     t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
        return x < 0 ? 0.5 * erfc_value : 1.0 - 0.5 * erfc_value;
    endfunction

    // share of the pulse that has arrived by t
    function automatic real arrived(input real t_ns, input real tau);
        real sigma, z;
        sigma = FWHM_NS / (2.0 * $sqrt(2.0 * $ln(2.0)));
        z = (t_ns - PEAK_NS) / sigma;
        return normal_cdf(z) - $exp(sigma * sigma / (2.0 * tau * tau) - (t_ns - PEAK_NS) / tau)
               * normal_cdf(z - sigma / tau);
    endfunction

    // charge a period
    function automatic real period_charge(input bit difference, input int k, input real tau, input real charge);
        real boundary;
        if (!difference)
            return share_total * charge * (arrived(WINDOW_NS, tau) - arrived(0.0, tau)) + fixed_total_fc;
        boundary = k + 0.5 + delay_ns;
        return share_diff * charge * (2.0 * arrived(boundary, tau) - arrived(0.0, tau) - arrived(WINDOW_NS, tau))
               + fixed_diff_fc;
    endfunction

    // summed in the order that the integrator below adds it, so both round alike
    function automatic real frame_charge(input bit difference, input real tau, input real charge);
        real sum;
        sum = start_charge();
        for (int k = 0; k < PERIODS; k++) sum += period_charge(difference, k, tau, charge);
        return sum;
    endfunction

    // run-down charge a cycle, both sides
    function automatic real rundown_lsb(input bit difference);
        real current_na;
        current_na = difference ? rundown_diff_na + rundown_diff_n_na : rundown_total_na + rundown_total_n_na;
        return current_na * rundown_scale * CYCLE_NS * 1e-3;
    endfunction

    // output charge per volt: Cf, with the loop gain that finite OTA gain leaves
    function automatic real farads_ff();
        real gain;
        gain = 10.0 ** (ota_gain_db / 20.0);
        return cf_ff * (1.0 + (1.0 + csum_ff / cf_ff) / gain);
    endfunction

    // Auto-zero stores the OTA's input offset to within its finite gain, and
    // the remainder starts each frame. The comparator's offset is a charge too.
    function automatic real start_charge();
        return ota_offset_mv * 1e-3 / (10.0 ** (ota_gain_db / 20.0)) * farads_ff();
    endfunction

    function automatic real threshold_charge();
        return comparator_offset_mv * 1e-3 * farads_ff();
    endfunction

    // Codes of the clocked count: the count stops at the first edge whose sampled
    // decision, made one edge earlier, shows the charge at or below the threshold.
    task automatic count(input real charge, input bit difference, output integer code);
        real residue;
        residue = charge;
        code = 255;
        for (int m = 1; m <= 255; m++) begin
            if (residue <= threshold_charge()) begin
                code = m;
                break;
            end
            residue -= rundown_lsb(difference) + (m == 1 ? rundown_switch_fc : 0.0);
        end
    endtask

    task automatic expected(input real tau, input real charge, output integer total, output integer difference,
                            output bit overflow);
        if (!loaded) $fatal(1, "model parameters: expected() before load()");
        count(frame_charge(0, tau, charge), 0, total);
        count(frame_charge(1, tau, charge), 1, difference);
        overflow = total == 255 || difference == 255;
    endtask

    // Integrator and comparator in one block, so that the decision at an edge sees
    // the charge after that edge's update. The control's outputs read here are
    // the levels of the cycle that the edge ends.
    real residue = 0.0;
    int period = 0;
    logic rundown_was_on = 1'b0;

    always @(posedge clk or posedge pwr_dn) begin
        if (pwr_dn) begin
            residue = 0.0;
            period = 0;
            rundown_was_on = 1'b0;
            cmp <= 1'b0;
        end else begin
            if (az) begin
                residue = start_charge();
                period = 0;
            end else if (excite) begin
                residue += period_charge(diff, period, tau_ns, charge_fc);
                period++;
            end
            if (rd_en) residue -= rundown_lsb(rd_diff) + (rundown_was_on ? 0.0 : rundown_switch_fc);
            rundown_was_on = rd_en;
            if (cmp_en) cmp <= #(comparator_delay_ns) residue > threshold_charge();
        end
    end

endmodule
