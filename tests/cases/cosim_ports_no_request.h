class alignas(VL_CACHE_LINE_BYTES) Vlng VL_NOT_FINAL : public VerilatedModel {
  public:
    VL_IN8(&clk,0,0);
    VL_IN8(&rst_n,0,0);
    VL_IN8(&cmp,0,0);
    VL_OUT8(&samp_top,0,0);
    VL_OUT8(&samp_bot,0,0);
    VL_OUT8(&trim,7,0);
    VL_OUT8(&cal,0,0);
    VL_OUT8(&eoc,0,0);
    VL_OUT8(&cal_done,0,0);
    VL_OUT8(&cal_slot,0,0);
    VL_OUT8(&busy,0,0);
    VL_OUT16(&code,9,0);
    VL_OUT16(&dout,9,0);
};
