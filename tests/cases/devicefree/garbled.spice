VSS piece garbled
