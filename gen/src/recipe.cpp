#include "recipe.hpp"

namespace udp {

std::map<std::string, RecipeMaker>& recipes()
{
    static std::map<std::string, RecipeMaker> table;
    return table;
}

}
