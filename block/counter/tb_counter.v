`timescale 1ns/1ps

module tb_counter;
  reg hit, clear_b, reset_b, cfg_clk, cfg_d, read_b;
  wire cfg_q;
  wire [7:0] bus;

  integer checks, failures, limit_ns;

  counter dut (
    .HIT(hit), .CLEAR_B(clear_b), .RESET_B(reset_b), .CFG_CLK(cfg_clk),
    .CFG_D(cfg_d), .CFG_Q(cfg_q), .READ_B(read_b), .BUS(bus)
  );

  task check_bus(input [8*16-1:0] name, input [7:0] expected);
    begin
      checks = checks + 1;
      if (bus === expected)
        $display("check %0s: ok (BUS %b)", name, bus);
      else begin
        failures = failures + 1;
        $display("check %0s: FAIL (BUS %b, expected %b)", name, bus, expected);
      end
    end
  endtask

  task check_cfg_q(input [8*16-1:0] name, input expected);
    begin
      checks = checks + 1;
      if (cfg_q === expected)
        $display("check %0s: ok (CFG_Q %b)", name, cfg_q);
      else begin
        failures = failures + 1;
        $display("check %0s: FAIL (CFG_Q %b, expected %b)", name, cfg_q, expected);
      end
    end
  endtask

  // iverilog runs without -gspecify, so every cell switches in zero time and
  // the 10 ns steps only order the edges
  task shift(input value);
    begin
      cfg_d = value;
      #10 cfg_clk = 1;
      #10 cfg_clk = 0;
      #10;
    end
  endtask

  // mask goes in last, so enable is shifted first
  task configure(input mask, input enable);
    begin
      shift(enable);
      shift(mask);
    end
  endtask

  task hits(input integer count);
    integer index;
    begin
      for (index = 0; index < count; index = index + 1) begin
        #10 hit = 1;
        #10 hit = 0;
        #10 clear_b = 0;
        #10 clear_b = 1;
      end
      #10;
    end
  endtask

  task read_count(input [8*16-1:0] name, input [7:0] expected);
    begin
      #10 read_b = 0;
      #10 check_bus(name, expected);
      read_b = 1;
      #10;
    end
  endtask

  // watchdog, 1 ms unless +limit_ns is given
  initial begin
    if (!$value$plusargs("limit_ns=%d", limit_ns))
      limit_ns = 1000000;
    #(limit_ns);
    $display("counter: FAIL, watchdog at %0d ns before the last check", $time);
    $fatal(1, "counter: simulation time limit");
  end

  initial begin
    checks = 0;
    failures = 0;

    // reset
    hit = 0;
    clear_b = 0;
    reset_b = 0;
    cfg_clk = 0;
    cfg_d = 0;
    read_b = 1;
    #20 reset_b = 1;
    clear_b = 1;
    #10 check_cfg_q("cfg_q_reset", 1'b0);

    // unmasked and enabled
    configure(1'b0, 1'b1);
    check_cfg_q("cfg_q_enabled", 1'b1);
    read_count("read_0", 8'd0);

    // count through the wrap
    hits(37);
    read_count("read_37", 8'd37);
    check_bus("bus_idle", 8'bzzzzzzzz);
    hits(218);
    read_count("read_255", 8'd255);
    hits(1);
    read_count("read_256", 8'd0);
    hits(44);
    read_count("read_300", 8'd44);

    // masked
    configure(1'b1, 1'b1);
    check_cfg_q("cfg_q_masked", 1'b1);
    hits(5);
    read_count("read_masked", 8'd44);

    // disabled, still counting; the old mask reaches CFG_Q after one shift
    shift(1'b0);
    check_cfg_q("cfg_q_shift", 1'b1);
    shift(1'b0);
    check_cfg_q("cfg_q_disabled", 1'b0);
    hits(3);
    read_count("read_disabled", 8'bzzzzzzzz);

    // enabled again
    configure(1'b0, 1'b1);
    read_count("read_reenabled", 8'd47);

    if (failures == 0) begin
      $display("counter: PASS, %0d checks", checks);
      $finish;
    end else begin
      $display("counter: FAIL, %0d of %0d checks failed", failures, checks);
      $fatal(1, "counter: checks failed");
    end
  end
endmodule
