* nr_caparray_stage: written by the ninramp generator from its parameters
