// Always-on bridge that shifts sensor events up into a VPWR counter and sends a command back down through an isolation cell.
module aon_bridge (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       event_in,     // VDDL level, asynchronous to clk
    input  wire       iso_sleep,    // VDDL level, clamps cmd_out low
    input  wire       cmd_load,
    input  wire       cmd_in,
    output wire [3:0] count,
    output wire       cmd_out       // VDDL level
);

    // LOW-SIDE INPUT PATH
    wire event_n;
    wire event_lv;
    wire event_hv;

    inv_lv_x1 u_event_inv0 (.A(event_in), .Y(event_n));
    inv_lv_x1 u_event_inv1 (.A(event_n), .Y(event_lv));
    lsup_x1 u_event_up (.A(event_lv), .X(event_hv));

    // SYNCHRONISER AND EDGE
    reg [2:0] event_sync;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            event_sync <= 3'b000;
        else
            event_sync <= {event_sync[1:0], event_hv};

    wire event_rise = event_sync[1] & ~event_sync[2];

    // REGISTER FILE
    reg [3:0] counter;
    reg       command;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counter <= 4'd0;
            command <= 1'b0;
        end else begin
            if (event_rise)
                counter <= counter + 4'd1;
            if (cmd_load)
                command <= cmd_in;
        end

    assign count = counter;

    // COMMAND BACK TO THE ALWAYS-ON DOMAIN
    isolo_x1 u_cmd_iso (.A(command), .SLEEP(iso_sleep), .X(cmd_out));

endmodule
