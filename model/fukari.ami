(fukari
  (Description "Fukari 2 Gb/s NRZ receiver lane: CTLE, samplers and the bang-bang clock and data recovery loop")
  (Reserved_Parameters
    (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "IBIS specification version 7"))
    (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
      (Description "AMI_Init applies the linear part of the front end"))
    (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
    (Ignore_Bits (Usage Info) (Type Integer) (Value 1000)
      (Description "bits for the loop to settle from code 0"))
  )
  (Model_Specific
    (corner (Usage In) (Type String) (List "tt" "ss_hot" "ss_cold" "ff_cold") (Default "tt")
      (Description "process corner of the parameter set built into the library"))
    (parameter_file (Usage In) (Type String) (Value "")
      (Description "parameter file in place of the corner's set, empty for none"))
    (code (Usage In) (Type Integer) (Range -1 -1 63)
      (Description "data interpolator code held fixed, or -1 for the loop"))
    (seed (Usage In) (Type Integer) (Range 1 0 1000000)
      (Description "seed of the sampler noise"))
    (clock_offset_ps (Usage In) (Type Float) (Range 0 0 1000)
      (Description "time of the lane clock's ck0 rising crossing in the first nanosecond of the waveform"))
    (noise_mv (Usage In) (Type Float) (Range 2 0 100)
      (Description "sampler input noise, rms"))
    (kp (Usage In) (Type Integer) (Range 2 1 2)
      (Description "proportional step in quarter codes"))
    (ki (Usage In) (Type Integer) (Range 16 0 255)
      (Description "integral step, LSB 1/4096 code per update"))
    (integ_limit (Usage In) (Type Integer) (Range 630 0 2047)
      (Description "integral clamp, LSB 1/4096 code per update"))
  )
)
