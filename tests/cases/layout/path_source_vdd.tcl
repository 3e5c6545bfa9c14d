set foot_path {
    {MFC F C FX latch_foot_inputs_w latch_l}
    {MFD FX D VDD latch_foot_inputs_w latch_l}
}
