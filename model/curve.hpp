// The model's curves are the measurement tools' monotone cubic
#pragma once

#include "measure/curve.hpp"

namespace model {

using measure::Curve;

}  // namespace model
