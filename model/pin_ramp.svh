// milldam_guard model benches: the pin ramp, included in a bench module that holds `real vpin`

// Ramp the pin linearly to v1 in t_ns, in steps of at most 10 ns.
task automatic ramp(input real v1, input real t_ns);
    real v0;
    int  n;
    v0 = vpin;
    n = $rtoi(t_ns / 10.0);
    if (n < 1) n = 1;
    for (int i = 1; i <= n; i++) #(t_ns / n) vpin = v0 + (v1 - v0) * i / n;
endtask
