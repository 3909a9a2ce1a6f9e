module model_agreement;
  import vigrel_settling::*;

  real step;
  real lp_step;
  real tau;
  real intercept;
  real slew;
  real kick;
  real slewed_tau;
  real slewed_intercept;
  real full_lp_step;
  real t;
  string path;
  integer file;

  initial begin
    if (!($value$plusargs("step=%f", step) && $value$plusargs("lp_step=%f", lp_step)
          && $value$plusargs("tau=%f", tau) && $value$plusargs("intercept=%f", intercept)
          && $value$plusargs("slew=%f", slew) && $value$plusargs("kick=%f", kick)
          && $value$plusargs("slewed_tau=%f", slewed_tau)
          && $value$plusargs("slewed_intercept=%f", slewed_intercept)
          && $value$plusargs("full_lp_step=%f", full_lp_step)
          && $value$plusargs("times=%s", path))) begin
      $display("error: a plusarg is missing");
      $finish;
    end
    if (step == 0.0) begin
      $display("error: no step");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot read %s", path);
      $finish;
    end
    // one line a time: the remaining error as a share of the step
    while ($fscanf(file, "%f", t) == 1)
      $display("point %.6e %.9e", t,
               integ1_error(step, lp_step, t, tau, intercept, slew, kick,
                            slewed_tau, slewed_intercept, full_lp_step) / step);
    $fclose(file);
    $display("done");
    $finish;
  end
endmodule
